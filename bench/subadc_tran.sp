subadc conversions at 20 and 5 MS/s, both orders of strobe and tpoff

.include ../spice/subadc.spice

.param frame=50n

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
Vrp refp 0 0.85
Vrn refn 0 0.35
Rrp refp vrefp 20
Rrn refn vrefn 20
Crp vrefp 0 50p
Crn vrefn 0 50p

* INPUTS
* One input a frame, midway between thresholds for codes 0 to 6, then 5 mV above the
* +62.5 and -62.5 mV thresholds to show the slow decisions.
.param d1=-375m d2=-250m d3=-125m d4=0 d5=125m d6=250m d7=375m d8=67.5m d9=-57.5m
Vinp srcp 0 PWL(0 {0.6+d1/2}
+ {1*frame} {0.6+d1/2} {1*frame+80p} {0.6+d2/2}
+ {2*frame} {0.6+d2/2} {2*frame+80p} {0.6+d3/2}
+ {3*frame} {0.6+d3/2} {3*frame+80p} {0.6+d4/2}
+ {4*frame} {0.6+d4/2} {4*frame+80p} {0.6+d5/2}
+ {5*frame} {0.6+d5/2} {5*frame+80p} {0.6+d6/2}
+ {6*frame} {0.6+d6/2} {6*frame+80p} {0.6+d7/2}
+ {7*frame} {0.6+d7/2} {7*frame+80p} {0.6+d8/2}
+ {8*frame} {0.6+d8/2} {8*frame+80p} {0.6+d9/2}
+ )
Vinn srcn 0 PWL(0 {0.6-d1/2}
+ {1*frame} {0.6-d1/2} {1*frame+80p} {0.6-d2/2}
+ {2*frame} {0.6-d2/2} {2*frame+80p} {0.6-d3/2}
+ {3*frame} {0.6-d3/2} {3*frame+80p} {0.6-d4/2}
+ {4*frame} {0.6-d4/2} {4*frame+80p} {0.6-d5/2}
+ {5*frame} {0.6-d5/2} {5*frame+80p} {0.6-d6/2}
+ {6*frame} {0.6-d6/2} {6*frame+80p} {0.6-d7/2}
+ {7*frame} {0.6-d7/2} {7*frame+80p} {0.6-d8/2}
+ {8*frame} {0.6-d8/2} {8*frame+80p} {0.6-d9/2}
+ )
Rsp srcp vinp 50
Rsn srcn vinn 50
XCsp vinp 0 cap_cmim w=25.82u l=25.82u
XCsn vinn 0 cap_cmim w=25.82u l=25.82u

* STROBE AND TOP-PLATE FLAG
* tpoff rises 100 ps after the strobe in even frames and 100 ps before it in odd ones.
Vstrobe strobe_src 0 PULSE(0 {vdd} 20.3125n 80p 80p 4.6075n {frame})
Vtpoff tpoff_src 0 PWL(0 0 20.4125n 0 20.4925n {vdd} 46.875n {vdd} 46.955n 0
+ {frame+20.2125n} 0 {frame+20.2925n} {vdd} {frame+46.875n} {vdd} {frame+46.955n} 0
+ {2*frame} 0) r=0
Rstrobe strobe_src strobe 50
Rtpoff tpoff_src tpoff 50

Xdut vdd 0 vinp vinn vrefp vrefn strobe tpoff c5 c4 c3 c2 c1 c0 subadc

.control
save v(vinp) v(vinn) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(xdut.clk) v(strobe) v(tpoff) i(vdd) i(vrp) i(vrn) v(vdd)
+ v(xdut.xcmp5.qb) v(xdut.xcmp4.qb) v(xdut.xcmp3.qb) v(xdut.xcmp2.qb) v(xdut.xcmp1.qb) v(xdut.xcmp0.qb)

let expected = vector(9)
let expected[0] = 0
let expected[1] = 1
let expected[2] = 2
let expected[3] = 3
let expected[4] = 4
let expected[5] = 5
let expected[6] = 6
let expected[7] = 4
let expected[8] = 3
let rate = 0

* ONE PASS A RATE
while rate < 2
  if rate = 0
    let frame = 50e-9
    tran 10p 450n 0 50p
  else
    alterparam frame=200n
    reset
    let frame = 200e-9
    tran 10p 1800n 0 50p
  end
  let half = v(vdd)[0] / 2
  let d5 = abs(v(c5) - v(xdut.xcmp5.qb))
  let d4 = abs(v(c4) - v(xdut.xcmp4.qb))
  let d3 = abs(v(c3) - v(xdut.xcmp3.qb))
  let d2 = abs(v(c2) - v(xdut.xcmp2.qb))
  let d1 = abs(v(c1) - v(xdut.xcmp1.qb))
  let d0 = abs(v(c0) - v(xdut.xcmp0.qb))
  let vd = v(vinp) - v(vinn)
  let misses = 0
  let worst = 0
  let kick = 0
  let order = 0
  let shortest_lag = 1
  let n = 0
  while n < 9
    let k = n + 1
    let tcap = n * frame + 23.4375e-9
    let count = 0

    * decision count at the capture instant
    foreach out c5 c4 c3 c2 c1 c0
      let level = -1
      meas tran level find v($out) at=$&tcap
      if level > half
        let count = count + 1
      end
    end
    if count ne expected[n]
      let misses = misses + 1
    end
    if rate = 0
      echo "dec$&k = $&count"
    else
      echo "slow_dec$&k = $&count"
    end

    * clock must follow the later of strobe and tpoff
    let tclk = -1
    let tstrobe = -1
    let ttpoff = -1
    meas tran tclk when v(xdut.clk)=$&half rise=$&k
    meas tran tstrobe when v(strobe)=$&half rise=$&k
    meas tran ttpoff when v(tpoff)=$&half rise=$&k
    let lag = tclk - max(tstrobe, ttpoff)
    if lag < shortest_lag
      let shortest_lag = lag
    end
    if lag <= 0
      let order = order + 1
    end

    * decision delay from the clock edge
    if tclk < 0
      let misses = misses + 1
    else
      foreach sep d5 d4 d3 d2 d1 d0
        let tdec = -1
        meas tran tdec when $sep=$&half rise=$&k
        if tdec < 0
          let misses = misses + 1
        else
          let delay = tdec - tclk
          if delay > worst
            let worst = delay
          end
        end
      end

      * differential kickback at the input pins
      let tstop = tclk + 2e-9
      let base = -1
      meas tran base find vd at=$&tclk
      meas tran vdmax max vd from=$&tclk to=$&tstop
      meas tran vdmin min vd from=$&tclk to=$&tstop
      let swing = max(vdmax - base, base - vdmin)
      if swing > kick
        let kick = swing
      end
    end
    let n = n + 1
  end

  * supply and reference currents over whole frames
  let tfirst = frame
  let tlast = 9 * frame
  meas tran isup avg i(vdd) from=$&tfirst to=$&tlast
  meas tran iref avg i(vrp) from=$&tfirst to=$&tlast
  let power = -isup * v(vdd)[0] * 1e6
  let ladder = -iref * 1e6
  let delay_ns = worst * 1e9
  let kick_mv = kick * 1e3
  let lag_ps = shortest_lag * 1e12
  if rate = 0
    echo "misses = $&misses"
    echo "early_clocks = $&order"
    echo "clk_lag_ps = $&lag_ps"
    echo "decide_ns = $&delay_ns"
    echo "kick_mv = $&kick_mv"
    echo "p_uw = $&power"
    echo "iref_ua = $&ladder"
  else
    echo "slow_misses = $&misses"
    echo "slow_early_clocks = $&order"
    echo "slow_clk_lag_ps = $&lag_ps"
    echo "slow_decide_ns = $&delay_ns"
    echo "p5_uw = $&power"
  end
  let rate = rate + 1
end
.endc

.end
