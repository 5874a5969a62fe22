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
* unknown as the level that reset gives within three cycles, every output but p1e, p2e_b, hold and
* mode low.
abridge_out [d_p1 d_p2 d_p2e d_strobe d_dacp7 d_dacp6 d_dacp5 d_dacp4 d_dacp3 d_dacp2 d_dacp1 d_dacp0
+ d_dacn7 d_dacn6 d_dacn5 d_dacn4 d_dacn3 d_dacn2 d_dacn1 d_dacn0 d_code2 d_code1 d_code0 d_ready]
+ [p1 p2 p2e strobe dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ dacn7 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0 code2 code1 code0 ready] logic_low
abridge_out_high [d_p1e d_p2e_b d_hold] [p1e_logic p2e_b_logic hold_logic] logic_high
abridge_out_mode [d_mode] [mode_logic] logic_mode
.model logic_low dac_bridge out_low=0 out_high={vdd} out_undef=0 input_load=1e-15 t_rise=80p t_fall=80p
.model logic_high dac_bridge out_low=0 out_high={vdd} out_undef={vdd} input_load=1e-15 t_rise=80p t_fall=80p
.model logic_mode dac_bridge out_low=0 out_high={vdd} out_undef={lowrate*vdd} input_load=1e-15 t_rise=80p t_fall=80p
ap2e_inverter d_p2e d_p2e_b next_phase
.model next_phase d_inverter rise_delay=10p fall_delay=10p input_load=1e-15

* RESET STATE AT THE OPERATING POINT
* A dac_bridge gives 0 V at the operating point whatever its out_undef, so p1e and hold would be low
* there, the top and bottom plates would float and the stage would start from no defined state.
* Until the logic has run in reset for a while, reset_state holds p1e, p2e_b, hold and mode at their
* reset levels; by then the logic drives the same levels itself.
vreset_state reset_state 0 pwl(0 1 {release/2} 1 {release/2+80p} 0)
bp1e p1e 0 v=max(v(p1e_logic), {vdd}*v(reset_state))
bp2e_b p2e_b 0 v=max(v(p2e_b_logic), {vdd}*v(reset_state))
bhold hold 0 v=max(v(hold_logic), {vdd}*v(reset_state))
bmode mode 0 v=max(v(mode_logic), {lowrate*vdd}*v(reset_state))
