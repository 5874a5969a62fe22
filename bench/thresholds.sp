subadc trip points through the stage's input network, by bisection, one conversion a threshold in each pass

.include ../spice/mdac.spice
.include ../spice/subadc.spice

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
Vrp refp 0 0.85
Vrn refn 0 0.35
Rrp refp vrefp 20
Rrn refn vrefn 20
Crp vrefp 0 50p
Crn vrefn 0 50p

* INPUTS
* Frame 0 converts the guess for threshold 0 without being judged, and frame K + 1 holds the
* guess for threshold K.
.param b0=-0.3125 b1=-0.1875 b2=-0.0625 b3=0.0625 b4=0.1875 b5=0.3125
Vinp srcp 0 PWL(0 {0.6+b0/2}
+ 100n {0.6+b0/2} 100.08n {0.6+b1/2}
+ 150n {0.6+b1/2} 150.08n {0.6+b2/2}
+ 200n {0.6+b2/2} 200.08n {0.6+b3/2}
+ 250n {0.6+b3/2} 250.08n {0.6+b4/2}
+ 300n {0.6+b4/2} 300.08n {0.6+b5/2}
+ )
Vinn srcn 0 PWL(0 {0.6-b0/2}
+ 100n {0.6-b0/2} 100.08n {0.6-b1/2}
+ 150n {0.6-b1/2} 150.08n {0.6-b2/2}
+ 200n {0.6-b2/2} 200.08n {0.6-b3/2}
+ 250n {0.6-b3/2} 250.08n {0.6-b4/2}
+ 300n {0.6-b4/2} 300.08n {0.6-b5/2}
+ )
Rsp srcp vinp 50
Rsn srcn vinn 50

* PHASES
* The input tracks through the whole run and every DAC drive is low. The frame is that of
* 20 MS/s, so the comparators fire every 50 ns as in the stage. p1e falls with the strobe, as in
* the stage, so the comparators fire on the sampling capacitors with their top plates open. At
* the frame's end the strobe falls, p1e rises to put the top plates back on vcmin and the next
* input arrives, so a frame has two events to simulate.
Vp1 p1 0 {vdd}
Vp2 p2 0 0
Vhold hold 0 0
Vp1e p1e 0 PULSE({vdd} 0 45.3125n 80p 80p 4.6075n 50n)
Vstrobe strobe 0 PULSE(0 {vdd} 45.3125n 80p 80p 4.6075n 50n)
Vdac dac 0 0

* INPUT NETWORK
* The amplifier is in reset in this phase, so sources hold its nodes: vcmin at 0.654 V, the level
* that the amplifier gives at tt and 20 MS/s, and both outputs at the 0.6 V common mode. As drawn,
* the amplifier has more devices than the rest of the bench together. The schematic amplifier in
* place of these sources moved the thresholds by less than 1 mV, and vcmin from 0.55 to 0.75 V
* moved them by less than 0.2 mV (tt, no mismatch).
Xmdac vdd 0 vinp vinn vrefp vrefn vcmin vgp vgn vop von p1 p1e p2 hold
+ dac dac dac dac dac dac dac dac dac dac dac dac dac dac dac dac rst tpoff mdac
Vcmin vcmin 0 0.654
Vop vop 0 0.6
Von von 0 0.6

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
let bad = 0

* BISECTION
* Six halvings take the 100 mV bracket to 1.6 mV, and the trip point read is the bracket's middle,
* within 0.8 mV of the true one against the row's 40 mV. A trip point outside the bracket ends at
* its edge, 50 mV from ideal.
* Frame 0 of each pass converts without being judged. A comparator's tail starts from the
* operating point there and from its last reset in every later frame, and the kick differs
* between the two.
let guess = ideal
let step = 0
while step < 6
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
  * A largest step of 2 ns stopped one mismatch sample at tt with a timestep too small at vrefp,
  * on a strobe edge, once the hold switches were on the bottom plates. 1 ns runs it, for about
  * a tenth more time.
  tran 100p 350n 0 1n
  let half = v(vdd)[0] / 2
  let k = 0
  foreach out c0 c1 c2 c3 c4 c5
    let tcap = (k + 1) * 50e-9 + 48.4375e-9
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
