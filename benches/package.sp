* Aalsig behind a package, stability and supply ringing

.include ../spice/aalsig.spice

.param vdd=1.2 lsup=0.1n lgnd=1f test=0 step=0

xdut rfin rfout testin test_en vdet vdd_die vss_die aalsig

* board supply and bond wires; the die's ground is reached only through lgnd
vdd vdd_board 0 pwl(0 {vdd} 20n {vdd} 20.1n {vdd+0.1*step})
lsup vdd_board vdd_bond {lsup}
rsup vdd_bond vdd_die 0.1
lgnd vss_die 0 {lgnd}

* tester pins on the board's ground
vten ten_drive 0 {test*vdd}
rten ten_drive test_en 1k
rtest testin 0 50
rdet vdet 0 1meg
cdet vdet 0 10p

* ports on the board's ground, with the bench's own estimate of pad capacitance
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
rpad1 p1 rfin 0.1
cpad1 rfin vss_die 50f
vp2 p2 0 dc 0 ac 0 portnum 2 z0 50
rpad2 p2 rfout 0.1
cpad2 rfout vss_die 50f

.control
op

* check the bias windows before any figure
let vb1 = v(xdut.xcore.vb1) - v(vss_die)
let vb2 = v(xdut.xcore.vb2) - v(vss_die)
let idd = -i(vdd)
echo "bias: vb1 $&vb1 V, vb2 $&vb2 V, idd $&idd A"
let inside = (vb1 gt 0.45) and (vb1 lt 0.95) and (vb2 gt 0.5) and (vb2 lt 1.0) and (idd gt 5e-3) and (idd lt 25e-3)
if inside

  * S-parameters over every pair of supply and ground inductance
  foreach supply 0.1n 0.3n 0.6n 1n 1.5n
    foreach ground 1f 0.1n 0.2n
      alterparam lsup = $supply
      alterparam lgnd = $ground
      reset
      sp lin 200 0.1e9 20e9 0
      wrdata package_sp_{$supply}_{$ground}.txt s_1_1 s_2_1 s_1_2 s_2_2
      echo "package_sp_{$supply}_{$ground}.txt" >> package_cases.txt
    end
  end

  * step the board supply by 0.1 V at the largest inductances, normal and test mode
  alterparam lsup = 1.5n
  alterparam lgnd = 0.2n
  alterparam step = 1
  foreach mode 0 1
    alterparam test = $mode
    reset
    tran 20p 200n 0 20p
    let die = v(vdd_die) - v(vss_die)
    wrdata package_ring_{$mode}.txt die
    destroy
  end
else
  echo "bias outside its windows: no figures"
end
.endc

.end
