source [file join [file dirname [file normalize [info script]]] synthetic.tcl]

# A conversion every 50 ns: p1e falls at 20.3 ns with the outputs apart by the conversion's
# leftover (or by a wrong value where it has none), the input moves to a wrong value at 22 ns,
# p2e is high from 25 ns and falls from 45.2 to 45.4 ns, and the output ramps from the wrong
# value to the residue by 40 ns, holds it until p2e is down to 97 % at 45.22 ns, is kicked by
# 0.5 mV at 90 % and 1 mV in the middle of the fall, and leaves it at 46 ns. With ring set, p2e
# dips to 1.15 V at 25.05 ns, as a driven p2e rings about its top, and with overshoot set p1e
# peaks at 1.3 V at 10 ns, above the level of p2e. A reduction that reads at the wrong edge, or
# late in the p2e fall, reads a wrong value. The output common mode is 0.6 V plus the
# conversion's common (0 where it has none), plus common_slope in V/s times the time from
# 45.2 ns, from 40 to 46 ns.
proc synthetic::residue {path conversions} {
    set names {time v(vinp) v(vinn) v(vrefp) v(vrefn) v(vop) v(von) v(p1e) v(p2e) v(role)
        v(dacp0) v(dacp1) v(dacp2) v(dacp3) v(dacp4) v(dacp5) v(dacp6) v(dacp7)}
    set rows {}
    set start 0.0
    foreach conversion $conversions {
        set leftover ""
        set common 0.0
        set common_slope 0.0
        set ring 0
        set overshoot 0
        dict with conversion {}
        set wrong_vin [expr {-$vin + 0.1}]
        set wrong_out [expr {$vout + 0.25}]
        set start_out [expr {$leftover eq "" ? $wrong_out : $leftover}]
        foreach {time_ns input output p1e p2e bits} [list \
            0.0  $vin $start_out 1.2 0 0 \
            10.0 $vin $start_out [expr {$overshoot ? 1.3 : 1.2}] 0 0 \
            20.2 $vin $start_out 1.2 0 0 \
            20.4 $vin $start_out 0 0 0 \
            22.0 $vin $wrong_out 0 0 0 \
            22.1 $wrong_vin $wrong_out 0 0 0 \
            24.9 $wrong_vin $wrong_out 0 0 0 \
            25.0 $wrong_vin $wrong_out 0 1.2 1 \
            25.05 $wrong_vin $wrong_out 0 [expr {$ring ? 1.15 : 1.2}] 1 \
            25.1 $wrong_vin $wrong_out 0 1.2 1 \
            40.0 $wrong_vin $vout 0 1.2 1 \
            45.2 $wrong_vin $vout 0 1.2 1 \
            45.22 $wrong_vin $vout 0 1.164 1 \
            45.25 $wrong_vin [expr {$vout + 0.0005}] 0 0.9 1 \
            45.3 $wrong_vin [expr {$vout + 0.001}] 0 0.6 1 \
            45.4 $wrong_vin [expr {$vout + 0.001}] 0 0 1 \
            46.0 $wrong_vin $vout 0 0 1 \
            46.5 $wrong_vin $wrong_out 0 0 0 \
            49.9 $wrong_vin $wrong_out 0 0 0] {
            set level [expr {0.6 + $common}]
            if {$time_ns >= 40.0 && $time_ns <= 46.0} {
                set level [expr {$level + $common_slope * ($time_ns - 45.2) * 1e-9}]
            }
            set row [list [expr {($start + $time_ns) * 1e-9}] \
                [expr {0.6 + $input / 2}] [expr {0.6 - $input / 2}] \
                [expr {0.6 + $vr / 2}] [expr {0.6 - $vr / 2}] \
                [expr {$level + $output / 2}] [expr {$level - $output / 2}] $p1e $p2e $role]
            for {set half 0} {$half < 8} {incr half} {
                lappend row [expr {$bits && $half < $halves ? 1.2 : 0}]
            }
            lappend rows $row
        }
        set start [expr {$start + 50.0}]
    }
    return [write $path $names $rows]
}
