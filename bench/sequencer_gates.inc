* SEQUENCER
* The mapped netlist runs as kit-cell transistors on the stage's own supply, so its power counts.
.include ../build/synth/sequencer.spice
xsequencer clk rst_n lowrate c5 c4 c3 c2 c1 c0 p1 p1e p2 p2e strobe
+ dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0 dacn7 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0
+ code2 code1 code0 ready mode vdd 0 sequencer

* The next stage's own driver makes the inverse of p2e, on a supply of its own.
vdd_next vdd_next 0 {vdd}
xnext_phase p2e_b p2e vdd_next 0 sg13g2_inv_1
