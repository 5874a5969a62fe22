* SEQUENCER
* The mapped netlist runs as kit-cell transistors from vdd, with the clock, reset and lowrate of
* the analog run. The decisions are those of its 0.1 V input (code 4, c0 to c3 high), at the
* time that the comparators gave them there (release at 6 ns): in the first frame after reset
* (12.5 ns on), from 0.68 ns after the strobe rise to 0.56 ns after its fall, the strobe being
* 21 ns into a 20 MS/s frame and 96 ns into a 5 MS/s one.
.include ../build/synth/sequencer.spice
.param decision = {12.5n + 21.01n + 75n*lowrate}
vclk clk_source 0 pulse(0 {vdd} 0 80p 80p 1.4825n 3.125n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 {release-40p} 0 {release+40p} {vdd})
rrst rst_source rst_n 50
vlowrate lowrate_source 0 {lowrate*vdd}
rlowrate lowrate_source lowrate 50
vdecision_high decision_high 0 pwl(0 0 {decision} 0 {decision+80p} {vdd} {decision+4.56n} {vdd}
+ {decision+4.64n} 0)
vdecision_low decision_low 0 0
xsequencer clk rst_n lowrate decision_low decision_low decision_high decision_high decision_high decision_high
+ p1 p1e p2 p2e hold strobe dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ dacn7 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0 code2 code1 code0 ready mode vdd 0 sequencer

* PIN LOADS
* Each output drives copies of the first gates that it meets in the stage and the next stage.
* They sit on a supply of their own, because the analog run already counts what they draw, and
* only the charge into their gates is the logic's.
vdd_load vdd_load 0 {vdd}
xload_p1_p p1 load_p1_p vdd_load 0 mdac_inv  $ bootstrap input, p side
xload_p1_n p1 load_p1_n vdd_load 0 mdac_inv  $ bootstrap input, n side
xload_p1e p1e load_p1e vdd_load 0 mdac_inv
xload_p2 p2 load_p2 vdd_load 0 mdac_inv
xload_hold hold load_hold vdd_load 0 mdac_inv
xload_strobe strobe load_strobe vdd_load 0 mdac_inv wn=1u wp=1u  $ one input of the strobe NAND
xload_mode mode load_mode vdd_load 0 mdac_inv wn=1.5u wp=2u  $ rate select in the OTA
xload_dacp7_p dacp7 load_dacp7_p vdd_load 0 mdac_inv
xload_dacp7_n dacp7 load_dacp7_n vdd_load 0 mdac_inv
xload_dacp6_p dacp6 load_dacp6_p vdd_load 0 mdac_inv
xload_dacp6_n dacp6 load_dacp6_n vdd_load 0 mdac_inv
xload_dacp5_p dacp5 load_dacp5_p vdd_load 0 mdac_inv
xload_dacp5_n dacp5 load_dacp5_n vdd_load 0 mdac_inv
xload_dacp4_p dacp4 load_dacp4_p vdd_load 0 mdac_inv
xload_dacp4_n dacp4 load_dacp4_n vdd_load 0 mdac_inv
xload_dacp3_p dacp3 load_dacp3_p vdd_load 0 mdac_inv
xload_dacp3_n dacp3 load_dacp3_n vdd_load 0 mdac_inv
xload_dacp2_p dacp2 load_dacp2_p vdd_load 0 mdac_inv
xload_dacp2_n dacp2 load_dacp2_n vdd_load 0 mdac_inv
xload_dacp1_p dacp1 load_dacp1_p vdd_load 0 mdac_inv
xload_dacp1_n dacp1 load_dacp1_n vdd_load 0 mdac_inv
xload_dacp0_p dacp0 load_dacp0_p vdd_load 0 mdac_inv
xload_dacp0_n dacp0 load_dacp0_n vdd_load 0 mdac_inv
xload_dacn7_p dacn7 load_dacn7_p vdd_load 0 mdac_inv
xload_dacn7_n dacn7 load_dacn7_n vdd_load 0 mdac_inv
xload_dacn6_p dacn6 load_dacn6_p vdd_load 0 mdac_inv
xload_dacn6_n dacn6 load_dacn6_n vdd_load 0 mdac_inv
xload_dacn5_p dacn5 load_dacn5_p vdd_load 0 mdac_inv
xload_dacn5_n dacn5 load_dacn5_n vdd_load 0 mdac_inv
xload_dacn4_p dacn4 load_dacn4_p vdd_load 0 mdac_inv
xload_dacn4_n dacn4 load_dacn4_n vdd_load 0 mdac_inv
xload_dacn3_p dacn3 load_dacn3_p vdd_load 0 mdac_inv
xload_dacn3_n dacn3 load_dacn3_n vdd_load 0 mdac_inv
xload_dacn2_p dacn2 load_dacn2_p vdd_load 0 mdac_inv
xload_dacn2_n dacn2 load_dacn2_n vdd_load 0 mdac_inv
xload_dacn1_p dacn1 load_dacn1_p vdd_load 0 mdac_inv
xload_dacn1_n dacn1 load_dacn1_n vdd_load 0 mdac_inv
xload_dacn0_p dacn0 load_dacn0_p vdd_load 0 mdac_inv
xload_dacn0_n dacn0 load_dacn0_n vdd_load 0 mdac_inv

* The next stage's switches see p2e on their gates, and its own driver makes the inverse of p2e
* on a supply of its own.
vnext_cm next_cm 0 0.6
xload_next_p next_cm p2e next_cm 0 sg13_lv_nmos w=4u l=0.13u
xload_next_n next_cm p2e next_cm 0 sg13_lv_nmos w=4u l=0.13u
vdd_next vdd_next 0 {vdd}
xnext_phase p2e_b p2e vdd_next 0 sg13g2_inv_1
