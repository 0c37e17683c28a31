# Coil sizes for the fit's tests

COILS = {
    "ls1": {"w": 10.0, "s": 2.1, "d": 181.0, "nr_r": 4},
    "ld1": {"w": 3.0, "s": 2.1, "d": 104.0, "nr_r": 5},
    "ld2": {"w": 4.0, "s": 2.1, "d": 98.0, "nr_r": 4},
}
