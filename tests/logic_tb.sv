// Self-checking testbench of the sequencer driving the stage model, at both rates and through reset.
`timescale 1ps / 100fs

module logic_tb;

  localparam real HALF_PERIOD = 1562.5;  // ps, 320 MHz
  localparam real VREF = 0.5;
  localparam int  RUN_FRAMES = 70;       // past the 64 frames that ready waits
  localparam real TIME_LIMIT = 100.0e6;  // ps, about twice the sequence below

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       lowrate = 1'b0;
  logic [5:0] cmp;
  logic       p1, p1e, p2, p2e, hold, strobe, ready, mode;
  logic [7:0] dacp, dacn;
  logic [2:0] code;
  real        vin = 0.0;
  real        vref = VREF;
  real        residue;

  sequencer dut (.*);

  stage_model stage (
      .vin, .vref, .p1, .p1e, .p2, .p2e, .strobe, .dacp, .dacn, .cmp, .residue
  );

  sequencer_checker check (.*);

  always #(HALF_PERIOD) clk = !clk;

  // INPUTS
  // Each code at its middle, both sides of every threshold 5 mV away, and both ends of the range.
  // A new input is applied at the p2 rise, so it is steady from the next sampling to the next strobe.
  localparam int INPUTS = 19;
  real inputs [INPUTS] = '{
      -0.5, -0.3175, -0.3075, -0.25, -0.1925, -0.1825, -0.125, -0.0675, -0.0575, 0.0,
      0.0575, 0.0675, 0.125, 0.1825, 0.1925, 0.25, 0.3075, 0.3175, 0.5};
  int input_index = 0;

  always @(posedge p2) begin
    vin = inputs[input_index];
    input_index = (input_index + 1) % INPUTS;
  end

  task automatic frames(input int count);
    repeat (count) @(posedge p1);
  endtask

  task automatic release_reset();
    @(posedge clk);
    #700.0 rst_n = 1'b1;
  endtask

  // Moves lowrate five slots into a frame, far from both of its ends.
  task automatic set_lowrate_in_frame(input logic level);
    @(posedge p1);
    repeat (5) @(posedge clk);
    lowrate = level;
  endtask

  initial begin
    // POWER-UP IN RESET
    #1000.0 rst_n = 1'b0;
    repeat (4) @(posedge clk);

    // MODE FOLLOWS THE PIN IN RESET
    lowrate = 1'b1;
    repeat (6) @(posedge clk);
    lowrate = 1'b0;
    repeat (6) @(posedge clk);

    // 20 MS/S FROM RESET
    release_reset();
    frames(RUN_FRAMES);

    // LOWRATE PULSE INSIDE ONE FRAME
    @(posedge p1);
    repeat (3) @(posedge clk);
    lowrate = 1'b1;
    repeat (4) @(posedge clk);
    lowrate = 1'b0;
    frames(3);

    // 20 TO 5 MS/S IN THE SAMPLING PHASE
    set_lowrate_in_frame(1'b1);
    frames(RUN_FRAMES);

    // 5 TO 20 MS/S IN P2
    @(posedge p2);
    lowrate = 1'b0;
    frames(RUN_FRAMES);

    set_lowrate_in_frame(1'b1);
    frames(3);

    // ASYNCHRONOUS ASSERT IN P2
    wait (p2 === 1'b1);
    #700.0 rst_n = 1'b0;
    repeat (4) @(posedge clk);
    lowrate = 1'b0;
    repeat (6) @(posedge clk);
    lowrate = 1'b1;
    repeat (6) @(posedge clk);

    // ASSERT ON BOTH CLOCK EDGES
    release_reset();
    wait (p1 === 1'b1);
    @(negedge clk) rst_n = 1'b0;
    repeat (4) @(posedge clk);
    release_reset();
    wait (strobe === 1'b1);
    @(posedge clk) rst_n = 1'b0;
    repeat (4) @(posedge clk);

    // 5 MS/S FROM RESET
    release_reset();
    frames(RUN_FRAMES);

    check.conclude();
    $finish;
  end

  // A sequence that stalls on a missing phase ends here, with the stall counted as a failure.
  initial begin
    #(TIME_LIMIT);
    check.fail(check.TIMEOUT, "the sequence did not finish");
    check.conclude();
    $finish;
  end

endmodule
