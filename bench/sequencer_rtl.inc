* CLOCK
* 320 MHz, rising at 0 and every 3.125 ns, straight into the logic. As an analog pulse through a
* bridge, each edge put a breakpoint and a run of short steps into the whole stage, about a quarter
* of a stage20 run's iterations. With this clock and the 200 ps below, the settling figures of
* stage20 and stage5 moved by less than 0.0005 %FS at every corner.
vclock_control clock_control 0 0
aclock clock_control d_clk clock
.model clock d_osc cntl_array=[0 1] freq_array=[320e6 320e6] duty_cycle=0.5 init_phase=180

* SEQUENCER
abridge_in [rst_n lowrate c5 c4 c3 c2 c1 c0]
+ [d_rst_n d_lowrate d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
asequencer [d_clk d_rst_n d_lowrate d_c5 d_c4 d_c3 d_c2 d_c1 d_c0]
+ [d_p1 d_p1e d_p2 d_p2e d_hold d_strobe d_dacp7 d_dacp6 d_dacp5 d_dacp4 d_dacp3 d_dacp2 d_dacp1
+ d_dacp0 d_dacn7 d_dacn6 d_dacn5 d_dacn4 d_dacn3 d_dacn2 d_dacn1 d_dacn0 d_code2 d_code1 d_code0
+ d_ready d_mode]
+ null sequencer
* Every output of the logic follows its clock edge by 200 ps, about the clock-to-output delay of the
* kit's dfrbpq_1 at typical under a light load (0.16 to 0.26 ns). A time step that ends more than
* this delay after an output of the logic is cut back to it, and a cut that then lands before the
* output takes the logic back in time, which d_cosim cannot do. The stage decks step by at most
* 200 ps, so no step is cut. With 10 ps a stage20 run on this clock reported a "time reversal" of
* the logic 11 to 15 times.
.model sequencer d_cosim delay=200p simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]
* Outputs are unknown until the logic has seen its first clock edges in reset. Each bridge shows an
* unknown as the level that reset gives within three cycles, every output but p1e, hold and mode
* low.
abridge_out [d_p1 d_p2 d_p2e d_strobe d_dacp7 d_dacp6 d_dacp5 d_dacp4 d_dacp3 d_dacp2 d_dacp1 d_dacp0
+ d_dacn7 d_dacn6 d_dacn5 d_dacn4 d_dacn3 d_dacn2 d_dacn1 d_dacn0 d_code2 d_code1 d_code0 d_ready]
+ [p1_logic p2_logic p2e_logic strobe_logic dacp7_logic dacp6_logic dacp5_logic dacp4_logic
+ dacp3_logic dacp2_logic dacp1_logic dacp0_logic dacn7_logic dacn6_logic dacn5_logic dacn4_logic
+ dacn3_logic dacn2_logic dacn1_logic dacn0_logic code2 code1 code0 ready] logic_low
abridge_out_high [d_p1e d_hold] [p1e_logic hold_logic] logic_high
abridge_out_mode [d_mode] [mode_logic] logic_mode
.model logic_low dac_bridge out_low=0 out_high={vdd} out_undef=0 input_load=1e-15 t_rise=80p t_fall=80p
.model logic_high dac_bridge out_low=0 out_high={vdd} out_undef={vdd} input_load=1e-15 t_rise=80p t_fall=80p
.model logic_mode dac_bridge out_low=0 out_high={vdd} out_undef={lowrate*vdd} input_load=1e-15 t_rise=80p t_fall=80p

* RESET STATE AT THE OPERATING POINT
* A dac_bridge gives 0 V at the operating point whatever its out_undef, so p1e and hold would be low
* there, the top and bottom plates would float and the stage would start from no defined state.
* Until the logic has run in reset for a while, reset_state holds p1e, hold and mode at their
* reset levels; by then the logic drives the same levels itself.
vreset_state reset_state 0 pwl(0 1 {release/2} 1 {release/2+80p} 0)
bp1e p1e_in 0 v=max(v(p1e_logic), {vdd}*v(reset_state))
bhold hold_in 0 v=max(v(hold_logic), {vdd}*v(reset_state))
bmode mode_in 0 v=max(v(mode_logic), {lowrate*vdd}*v(reset_state))

* OUTPUT CELLS
* Every phase and DAC pin of the stage is driven by a kit buffer, as the logic's output cells drive
* it on the chip, and the next stage makes the inverse of p2e with a gate of its own.
xout_p1 p1 p1_logic vdd 0 sg13g2_buf_2
xout_p1e p1e p1e_in vdd 0 sg13g2_buf_2
xout_p2 p2 p2_logic vdd 0 sg13g2_buf_2
xout_p2e p2e p2e_logic vdd 0 sg13g2_buf_2
xout_hold hold hold_in vdd 0 sg13g2_buf_2
xout_strobe strobe strobe_logic vdd 0 sg13g2_buf_2
xout_mode mode mode_in vdd 0 sg13g2_buf_2
xout_dacp7 dacp7 dacp7_logic vdd 0 sg13g2_buf_2
xout_dacp6 dacp6 dacp6_logic vdd 0 sg13g2_buf_2
xout_dacp5 dacp5 dacp5_logic vdd 0 sg13g2_buf_2
xout_dacp4 dacp4 dacp4_logic vdd 0 sg13g2_buf_2
xout_dacp3 dacp3 dacp3_logic vdd 0 sg13g2_buf_2
xout_dacp2 dacp2 dacp2_logic vdd 0 sg13g2_buf_2
xout_dacp1 dacp1 dacp1_logic vdd 0 sg13g2_buf_2
xout_dacp0 dacp0 dacp0_logic vdd 0 sg13g2_buf_2
xout_dacn7 dacn7 dacn7_logic vdd 0 sg13g2_buf_2
xout_dacn6 dacn6 dacn6_logic vdd 0 sg13g2_buf_2
xout_dacn5 dacn5 dacn5_logic vdd 0 sg13g2_buf_2
xout_dacn4 dacn4 dacn4_logic vdd 0 sg13g2_buf_2
xout_dacn3 dacn3 dacn3_logic vdd 0 sg13g2_buf_2
xout_dacn2 dacn2 dacn2_logic vdd 0 sg13g2_buf_2
xout_dacn1 dacn1 dacn1_logic vdd 0 sg13g2_buf_2
xout_dacn0 dacn0 dacn0_logic vdd 0 sg13g2_buf_2
xnext_phase p2e_b p2e vdd 0 sg13g2_inv_1

* COMPARATOR LOADS
* Each decision enters the logic through an input cell.
xin_c5 load_c5 c5 vdd 0 sg13g2_inv_1
xin_c4 load_c4 c4 vdd 0 sg13g2_inv_1
xin_c3 load_c3 c3 vdd 0 sg13g2_inv_1
xin_c2 load_c2 c2 vdd 0 sg13g2_inv_1
xin_c1 load_c1 c1 vdd 0 sg13g2_inv_1
xin_c0 load_c0 c0 vdd 0 sg13g2_inv_1
