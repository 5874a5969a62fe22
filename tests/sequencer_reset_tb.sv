// Reset test of the sequencer: every output known and at rest while rst_n is low.
`timescale 1ps / 1ps

module sequencer_reset_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       lowrate = 1'b0;
  logic [5:0] cmp = 6'b011111;
  logic       p1, p1e, p2, p2e, strobe, ready, mode;
  logic [7:0] dacp, dacn;
  logic [2:0] code;
  int         passed = 0;
  int         failed = 0;

  sequencer dut (.*);

  always #1562 clk = ~clk;

  task automatic expect_rest(string label, logic expected_mode);
    logic [25:0] outputs;
    outputs = {p1, p1e, p2, p2e, strobe, dacp, dacn, code, ready, mode};
    if (^outputs === 1'bx) begin
      $display("FAIL %s: unknown output %b", label, outputs);
      failed++;
    end else if ({p1, p1e, p2, p2e, strobe, dacp, dacn, code, ready} !== {1'b0, 1'b1, 1'b0, 1'b0, 1'b0, 8'h00, 8'h00, 3'd0, 1'b0}) begin
      $display("FAIL %s: not at rest %b", label, outputs);
      failed++;
    end else if (mode !== expected_mode) begin
      $display("FAIL %s: applied mode %b, pin asks %b", label, mode, expected_mode);
      failed++;
    end else begin
      passed++;
    end
  endtask

  initial begin
    // POWER-UP IN RESET
    #1000 rst_n = 1'b0;
    repeat (4) @(posedge clk);
    #100 expect_rest("power-up", 1'b0);

    // MODE FOLLOWS THE PIN IN RESET
    lowrate = 1'b1;
    repeat (4) @(posedge clk);
    #100 expect_rest("lowrate in reset", 1'b1);

    // ASYNCHRONOUS ASSERT IN THE HOLD PHASE
    rst_n = 1'b1;
    wait (p2 === 1'b1);
    #700 rst_n = 1'b0;
    #100 expect_rest("assert during hold", 1'b1);

    // ASSERT ON BOTH CLOCK EDGES
    rst_n = 1'b1;
    wait (p1 === 1'b1);
    @(negedge clk) rst_n = 1'b0;
    #100 expect_rest("assert at a falling edge", 1'b1);
    rst_n = 1'b1;
    wait (strobe === 1'b1);
    @(posedge clk) rst_n = 1'b0;
    #100 expect_rest("assert at a rising edge", 1'b1);

    $display("sequencer reset: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "reset test failed");
    $finish;
  end

endmodule
