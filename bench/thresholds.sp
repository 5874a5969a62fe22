subadc trip points by bisection, one conversion a threshold in each pass

.include ../spice/subadc.spice

.param frame=50n
.param b0=-0.3125 b1=-0.1875 b2=-0.0625 b3=0.0625 b4=0.1875 b5=0.3125

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
Vrp refp 0 0.85
Vrn refn 0 0.35
Rrp refp vrefp 20
Rrn refn vrefn 20
Crp vrefp 0 50p
Crn vrefn 0 50p

* INPUTS
* Frame K holds the present guess for threshold K.
Vinp srcp 0 PWL(0 {0.6+b0/2}
+ {1*frame} {0.6+b0/2} {1*frame+80p} {0.6+b1/2}
+ {2*frame} {0.6+b1/2} {2*frame+80p} {0.6+b2/2}
+ {3*frame} {0.6+b2/2} {3*frame+80p} {0.6+b3/2}
+ {4*frame} {0.6+b3/2} {4*frame+80p} {0.6+b4/2}
+ {5*frame} {0.6+b4/2} {5*frame+80p} {0.6+b5/2}
+ )
Vinn srcn 0 PWL(0 {0.6-b0/2}
+ {1*frame} {0.6-b0/2} {1*frame+80p} {0.6-b1/2}
+ {2*frame} {0.6-b1/2} {2*frame+80p} {0.6-b2/2}
+ {3*frame} {0.6-b2/2} {3*frame+80p} {0.6-b3/2}
+ {4*frame} {0.6-b3/2} {4*frame+80p} {0.6-b4/2}
+ {5*frame} {0.6-b4/2} {5*frame+80p} {0.6-b5/2}
+ )
Rsp srcp vinp 50
Rsn srcn vinn 50
XCsp vinp 0 cap_cmim w=25.82u l=25.82u
XCsn vinn 0 cap_cmim w=25.82u l=25.82u

* STROBE AND TOP-PLATE FLAG
Vstrobe strobe_src 0 PULSE(0 {vdd} 20.3125n 80p 80p 4.6075n {frame})
Vtpoff tpoff_src 0 PULSE(0 {vdd} 20.4125n 80p 80p 26.3825n {frame})
Rstrobe strobe_src strobe 50
Rtpoff tpoff_src tpoff 50

Xdut vdd 0 vinp vinn vrefp vrefn strobe tpoff c5 c4 c3 c2 c1 c0 subadc

.control
save v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(vdd)

let ideal = vector(6)
let ideal[0] = -0.3125
let ideal[1] = -0.1875
let ideal[2] = -0.0625
let ideal[3] = 0.0625
let ideal[4] = 0.1875
let ideal[5] = 0.3125
let low = ideal - 0.05
let high = ideal + 0.05
let guess = ideal
let bad = 0

* BISECTION
* Nine halvings take the 100 mV bracket below 0.2 mV. A trip point outside the
* bracket ends at its edge, 50 mV from ideal.
let step = 0
while step < 9
  let k = 0
  while k < 6
    let guess[k] = (low[k] + high[k]) / 2
    let k = k + 1
  end
  let g0 = guess[0]
  let g1 = guess[1]
  let g2 = guess[2]
  let g3 = guess[3]
  let g4 = guess[4]
  let g5 = guess[5]
  alterparam b0 = $&g0
  alterparam b1 = $&g1
  alterparam b2 = $&g2
  alterparam b3 = $&g3
  alterparam b4 = $&g4
  alterparam b5 = $&g5
  reset
  tran 20p 300n 0 100p
  let half = v(vdd)[0] / 2
  let k = 0
  foreach out c0 c1 c2 c3 c4 c5
    let tcap = k * 50e-9 + 23.4375e-9
    let level = -1
    meas tran level find v($out) at=$&tcap
    if level < -0.5
      let bad = bad + 1
    end
    if level > half
      let high[k] = guess[k]
    else
      let low[k] = guess[k]
    end
    let k = k + 1
  end
  let step = step + 1
end

* ERRORS
let trip = (low + high) / 2
let error = (trip - ideal) * 1000
let t0 = error[0]
let t1 = error[1]
let t2 = error[2]
let t3 = error[3]
let t4 = error[4]
let t5 = error[5]
echo "t0_mv = $&t0"
echo "t1_mv = $&t1"
echo "t2_mv = $&t2"
echo "t3_mv = $&t3"
echo "t4_mv = $&t4"
echo "t5_mv = $&t5"
echo "failed_reads = $&bad"
if bad = 0
  let worst = vecmax(abs(error))
  echo "err_mv = $&worst"
end
.endc

.end
