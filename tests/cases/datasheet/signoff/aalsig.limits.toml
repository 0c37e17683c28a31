# Aalsig limits, cut down for the datasheet tests

kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.32
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[spec]]
name = "gain_tt"
figure = "sparams.s21_4g_db"
min = 10
unit = "dB"
corners = ["tt"]
about = "S21 at 4 GHz, typical corner"

[[spec]]
name = "s21_band"
figure = "sparams.s21_min_db"
min = 10
unit = "dB"
about = "S21, least from 3.0 to 5.0 GHz"

[[spec]]
name = "s11_band"
figure = "sparams.s11_max_db"
max = -7
unit = "dB"
about = "S11, greatest from 3.0 to 5.0 GHz"

[[spec]]
name = "nf_band"
figure = "nf.nf_max_db"
max = 4.5
unit = "dB"
about = "NF, greatest from 3.0 to 5.0 GHz"

[[spec]]
name = "startup_current"
figure = "startup.idd_ma"
min = 4
unit = "mA"
about = "supply current 10 us after a 1 us ramp"

[[spec]]
name = "ip1db"
figure = "p1db.ip1db_dbm"
min = -21
unit = "dBm"
about = "input 1-dB compression point at 4 GHz"

[[spec]]
name = "testmode_error"
figure = "testmode.gain_error_db"
max = 2.5
unit = "dB"
about = "magnitude of predicted gain less S21 at 4 GHz"

[[spec]]
name = "power_tt"
figure = "power.pdc_mw"
max = 18
unit = "mW"
corners = ["tt"]
about = "supply power, test mode off"

[[spec]]
name = "s21_mismatch"
figure = "sparams.s21_min_db"
min = 10
unit = "dB"
samples = 2
about = "S21 from 3.0 to 5.0 GHz over mismatch samples"

[[spec]]
name = "testmode_mismatch"
figure = "testmode.gain_error_db"
max = 2.5
unit = "dB"
samples = 2
about = "test-mode gain error over mismatch samples"

[[spec]]
name = "model_s21"
figure = "model.s21_error_db"
max = 0.5
unit = "dB"
about = "magnitude of the model's S21 at 4 GHz less the transistors'"

[[spec]]
name = "nf_4g"
figure = "nf.nf_4g_db"
max = 3.5
unit = "dB"
stretch = true
about = "NF at 4 GHz"

[[spec]]
name = "iip3_model"
figure = "model.iip3_dbm"
min = -8
unit = "dBm"
stretch = true
about = "IIP3 at 4 GHz on the model"
