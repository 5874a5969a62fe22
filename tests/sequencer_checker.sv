// Timing, decision and reset checks of the sequencer, sampled once each half slot.
`timescale 1ps / 100fs

module sequencer_checker (
    input logic       clk,
    input logic       rst_n,
    input logic       lowrate,
    input real        vin,
    input logic [5:0] cmp,
    input logic       p1,
    input logic       p1e,
    input logic       p2,
    input logic       p2e,
    input logic       hold,
    input logic       strobe,
    input logic [7:0] dacp,
    input logic [7:0] dacn,
    input logic [2:0] code,
    input logic       ready,
    input logic       mode
);

  localparam real SETTLE = 200.0;          // ps after each clock edge
  localparam int  PRINTED = 20;            // failures printed a rule
  localparam int  SETTLE_FRAMES = 64;
  localparam real NEAR_THRESHOLD = 0.010;  // V, a decision this close counts for that threshold's side

  // RULES
  typedef enum int {
    UNKNOWN, REST, HOLD_IN_RESET, RELEASE, FRAME_LENGTH,
    P1_SLOTS, P1E_SLOTS, STROBE_SLOTS, P2_SLOTS, P2E_SLOTS, HOLD_SLOTS,
    P1_P2_GAP, P1E_BEFORE_P1, P2E_BEFORE_P2, STROBE_GATED, STROBE_BEFORE_P2,
    HOLD_OVERLAP, HOLD_BEFORE_P1, HOLD_BEFORE_P2, HOLD_DAC,
    DAC_OUTSIDE_P2, DAC_STEADY, DAC_DECISION,
    SUBADC, CODE, CODE_STEADY, READY, MODE_BOUNDARY, MODE_FOLLOWS,
    COVERAGE, TIMEOUT, RULES
  } rule_t;

  function automatic string rule_name(input int rule);
    case (rule)
      UNKNOWN:          return "unknown_output";
      REST:             return "rest_in_reset";
      HOLD_IN_RESET:    return "hold_in_reset";
      RELEASE:          return "reset_release";
      FRAME_LENGTH:     return "frame_length";
      P1_SLOTS:         return "p1_slots";
      P1E_SLOTS:        return "p1e_slots";
      STROBE_SLOTS:     return "strobe_slots";
      P2_SLOTS:         return "p2_slots";
      P2E_SLOTS:        return "p2e_slots";
      HOLD_SLOTS:       return "hold_slots";
      P1_P2_GAP:        return "p1_p2_gap";
      P1E_BEFORE_P1:    return "p1e_before_p1";
      P2E_BEFORE_P2:    return "p2e_before_p2";
      STROBE_GATED:     return "strobe_gated";
      STROBE_BEFORE_P2: return "strobe_before_p2";
      HOLD_OVERLAP:     return "hold_overlap";
      HOLD_BEFORE_P1:   return "hold_before_p1";
      HOLD_BEFORE_P2:   return "hold_before_p2";
      HOLD_DAC:         return "hold_dac";
      DAC_OUTSIDE_P2:   return "dac_outside_p2";
      DAC_STEADY:       return "dac_steady";
      DAC_DECISION:     return "dac_decision";
      SUBADC:           return "subadc";
      CODE:             return "code";
      CODE_STEADY:      return "code_steady";
      READY:            return "ready";
      MODE_BOUNDARY:    return "mode_boundary";
      MODE_FOLLOWS:     return "mode_follows";
      COVERAGE:         return "coverage";
      TIMEOUT:          return "timeout";
      default:          return "rule";
    endcase
  endfunction

  int failures = 0;
  int rule_failures [RULES];

  initial foreach (rule_failures[rule]) rule_failures[rule] = 0;

  task automatic fail(input int rule, input string text);
    failures++;
    rule_failures[rule]++;
    if (rule_failures[rule] <= PRINTED)
      $display("FAIL at %0.3f ns, %s: %s", $realtime / 1000.0, rule_name(rule), text);
  endtask

  // REFERENCE DECISION
  real thresholds [6] = '{-0.3125, -0.1875, -0.0625, 0.0625, 0.1875, 0.3125};

  function automatic int ideal_code(input real level);
    int count = 0;
    foreach (thresholds[index])
      if (level > thresholds[index]) count++;
    return count;
  endfunction

  function automatic int ones(input logic [5:0] bits);
    int count = 0;
    for (int index = 0; index < 6; index++)
      if (bits[index] === 1'b1) count++;
    return count;
  endfunction

  // Half k of the p side is on vrefp for k up to the code, and half 7 never.
  function automatic logic [7:0] p_drive(input int decision);
    logic [7:0] halves = 8'h00;
    for (int half_index = 0; half_index < 7; half_index++)
      halves[half_index] = half_index <= decision;
    return halves;
  endfunction

  // STATE
  bit   enabled = 1'b0;
  int   reset_edges = 0;           // rising edges seen in the first reset
  bit   in_frame = 1'b0;
  bit   waiting = 1'b0;            // released, first frame not started
  int   release_edges;
  int   half_index;                // half slots since the frame's p1 rise
  int   slots;                     // of the current frame
  int   phase_slots;               // the frame's first p2 slot
  logic frame_mode;
  int   settled_frames;
  int   lowrate_age = 0;           // rising edges since lowrate last moved
  real  lowrate_moved = 0.0;
  int   since_p1_fall = 1000;
  int   since_p2_fall = 1000;
  bit   strobe_seen;
  int   frame_code;                // ideal code at the strobe, then the count of cmp at the capture
  int   next_code;                 // code due at the next frame start
  real  frame_input;
  bit   frame_judged;              // the sub-ADC agreed with the ideal code

  logic last_p1, last_p1e, last_p2, last_p2e, last_hold, last_mode;
  logic [7:0] last_dacp, last_dacn;
  logic [2:0] last_code;

  // COVERAGE
  int code_hits [2][7];
  int side_hits [2][6][2];         // mode, threshold, below or above
  int ready_hits [2];
  int mode_changes = 0;
  int releases = 0;

  initial begin
    foreach (code_hits[rate, decision]) code_hits[rate][decision] = 0;
    foreach (side_hits[rate, threshold, side]) side_hits[rate][threshold][side] = 0;
    foreach (ready_hits[rate]) ready_hits[rate] = 0;
  end

  always @(lowrate) begin
    lowrate_age = 0;
    lowrate_moved = $realtime;
  end

  // SAMPLING
  // Every output moves only at a clock edge, so one sample after each edge sees every state.
  always @(clk) begin
    #(SETTLE);
    sample(clk);
  end

  // The reset is asynchronous, so the rest state is judged just after the assert as well.
  always @(negedge rst_n)
    if (enabled) begin
      #(100.0);
      if (!rst_n) begin
        check_rest("just after the reset assert");
        check_hold_in_reset("just after the reset assert");
      end
    end

  task automatic sample(input logic rising);
    // An edge at the very time of a lowrate move may have seen either level, so it is not counted.
    if (rising && $realtime - SETTLE > lowrate_moved && lowrate_age < 1000) lowrate_age++;

    // Power-up: mode has no reset and follows lowrate through its synchroniser, so it is known
    // three rising edges into the first reset. The checks start after four.
    if (!enabled) begin
      if (rising && rst_n === 1'b0) reset_edges++;
      if (reset_edges >= 4) enabled = 1'b1;
      if (!enabled) begin
        remember();
        return;
      end
    end

    if (^{p1, p1e, p2, p2e, hold, strobe, dacp, dacn, code, ready, mode} === 1'bx)
      fail(UNKNOWN, $sformatf("p1 %b p1e %b p2 %b p2e %b hold %b strobe %b dacp %b dacn %b code %b ready %b mode %b",
                              p1, p1e, p2, p2e, hold, strobe, dacp, dacn, code, ready, mode));

    if (rst_n !== 1'b1) begin
      in_frame = 1'b0;
      waiting = 1'b0;
      next_code = 0;
      frame_judged = 1'b0;
      check_rest("in reset");
      check_hold_in_reset("in reset");
      check_mode_follows("in reset");
    end else if (!in_frame) begin
      if (!waiting) begin
        waiting = 1'b1;
        release_edges = 0;
      end
      if (rising) release_edges++;
      if (rising && release_edges == 5) fail(RELEASE, "no frame started within 4 rising edges of the release");
      if (p1 === 1'b1) begin
        start_frame(1'b1);
        judge_frame();
      end else begin
        check_rest("after the release, before the first frame");
        check_mode_follows("after the release, before the first frame");
        // hold falls in the middle of the slot before the first p1, so one low sample is allowed.
        if (hold !== 1'b1 && last_hold !== 1'b1)
          fail(HOLD_IN_RESET, "hold low for more than half a slot after the release, before the first frame");
      end
    end else begin
      half_index++;
      if (p1 === 1'b1 && last_p1 === 1'b0) start_frame(1'b0);
      else if (half_index == 2 * slots) begin
        fail(FRAME_LENGTH, $sformatf("no p1 rise after %0d slots at mode %b", slots, frame_mode));
        start_frame(1'b0);
      end
      judge_frame();
    end

    judge_relations();
    remember();
  endtask

  task automatic remember();
    last_p1 = p1;
    last_p1e = p1e;
    last_p2 = p2;
    last_p2e = p2e;
    last_hold = hold;
    last_mode = mode;
    last_dacp = dacp;
    last_dacn = dacn;
    last_code = code;
  endtask

  task automatic check_rest(input string where);
    if ({p1, p1e, p2, p2e, strobe, dacp, dacn, code, ready} !== {1'b0, 1'b1, 1'b0, 1'b0, 1'b0, 8'h00, 8'h00, 3'd0, 1'b0})
      fail(REST, $sformatf("%s: p1 %b p1e %b p2 %b p2e %b strobe %b dacp %b dacn %b code %0d ready %b",
                           where, p1, p1e, p2, p2e, strobe, dacp, dacn, code, ready));
  endtask

  task automatic check_hold_in_reset(input string where);
    if (hold !== 1'b1) fail(HOLD_IN_RESET, $sformatf("%s: hold %b", where, hold));
  endtask

  // Three rising edges after lowrate moves, the synchroniser has passed it on.
  task automatic check_mode_follows(input string where);
    if (lowrate_age >= 3 && mode !== lowrate)
      fail(MODE_FOLLOWS, $sformatf("%s: mode %b while lowrate has been %b for %0d rising edges",
                                   where, mode, lowrate, lowrate_age));
  endtask

  // FRAME START
  task automatic start_frame(input bit first);
    if (!first && half_index != 2 * slots)
      fail(FRAME_LENGTH, $sformatf("frame of %0d half slots at mode %b, %0d expected", half_index, frame_mode, 2 * slots));

    if (code !== 3'(next_code))
      fail(CODE, $sformatf("code %0d at the frame start, %0d expected for input %0.4f V", code, next_code, frame_input));
    else if (frame_judged)
      code_hits[frame_mode][next_code]++;

    if (first) begin
      settled_frames = 0;
      releases++;
    end else if (mode !== frame_mode) begin
      settled_frames = 0;
      mode_changes++;
    end else if (settled_frames < 1000)
      settled_frames++;

    check_mode_follows("at the frame start");

    frame_mode = mode;
    slots = mode ? 64 : 16;
    phase_slots = slots / 2;
    half_index = 0;
    in_frame = 1'b1;
    waiting = 1'b0;
    strobe_seen = 1'b0;
    frame_judged = 1'b0;
    next_code = 0;
  endtask

  // FRAME POSITIONS
  // Frame of 2 * phase_slots slots: p1 in slots 0 to phase_slots - 2, the strobe from the middle of
  // slot phase_slots - 2 to the end of slot phase_slots - 1, p2 in slots phase_slots to the last but
  // one, hold in the first halves of slot phase_slots - 1 and the last slot.
  task automatic judge_frame();
    bit  want_p1, want_p1e, want_strobe, want_p2, want_p2e, want_hold, want_ready;

    want_p1     = half_index < 2 * (phase_slots - 1);
    want_p1e    = half_index < 2 * (phase_slots - 2) + 1 || half_index >= 2 * (slots - 1);
    want_strobe = half_index >= 2 * (phase_slots - 2) + 1 && half_index < 2 * phase_slots;
    want_p2     = half_index >= 2 * phase_slots && half_index < 2 * (slots - 1);
    want_p2e    = half_index >= 2 * phase_slots && half_index < 2 * (slots - 2) + 1;
    want_hold   = half_index == 2 * (phase_slots - 1) || half_index == 2 * (slots - 1);

    if (p1 !== want_p1)         fail(P1_SLOTS, position("p1", p1, want_p1));
    if (p1e !== want_p1e)       fail(P1E_SLOTS, position("p1e", p1e, want_p1e));
    if (strobe !== want_strobe) fail(STROBE_SLOTS, position("strobe", strobe, want_strobe));
    if (p2 !== want_p2)         fail(P2_SLOTS, position("p2", p2, want_p2));
    if (p2e !== want_p2e)       fail(P2E_SLOTS, position("p2e", p2e, want_p2e));
    if (hold !== want_hold)     fail(HOLD_SLOTS, position("hold", hold, want_hold));

    // Decision of this frame, from the held input at the strobe rise
    if (strobe === 1'b1 && !strobe_seen) begin
      strobe_seen = 1'b1;
      frame_input = vin;
      frame_code = ideal_code(vin);
    end

    // Comparator outputs in the slot of the capture, which is at its middle. The logic registers
    // their count, so that count is the decision from here on.
    if (half_index == 2 * (phase_slots - 1)) begin
      if (!strobe_seen)
        fail(SUBADC, "no strobe before the capture slot");
      else if (ones(cmp) != frame_code)
        fail(SUBADC, $sformatf("cmp %b before the capture, %0d ones expected for input %0.4f V", cmp, frame_code, frame_input));
      else
        frame_judged = 1'b1;
      frame_code = ones(cmp);
      next_code = frame_code;
      if (frame_judged)
        foreach (thresholds[index])
          if (frame_input > thresholds[index] - NEAR_THRESHOLD && frame_input < thresholds[index] + NEAR_THRESHOLD)
            side_hits[frame_mode][index][frame_input > thresholds[index]]++;
    end

    if (half_index != 0 && mode !== last_mode)
      fail(MODE_BOUNDARY, $sformatf("mode moved from %b to %b in half slot %0d of the frame", last_mode, mode, half_index));
    if (half_index != 0 && code !== last_code)
      fail(CODE_STEADY, $sformatf("code moved from %0d to %0d in half slot %0d of the frame", last_code, code, half_index));

    want_ready = settled_frames >= SETTLE_FRAMES;
    if (ready !== want_ready)
      fail(READY, $sformatf("ready %b in frame %0d after the reset or mode change", ready, settled_frames));
    else if (ready === 1'b1)
      ready_hits[frame_mode]++;

    if (p2 === 1'b1 && strobe_seen) begin
      if (dacp !== p_drive(frame_code) || dacn !== ~p_drive(frame_code))
        fail(DAC_DECISION, $sformatf("dacp %b dacn %b in p2, decision %0d", dacp, dacn, frame_code));
    end
  endtask

  function automatic string position(input string name, input logic level, input bit wanted);
    return $sformatf("%s %b in half slot %0d of a %0d-slot frame, %b expected", name, level, half_index, slots, wanted);
  endfunction

  // RULES BETWEEN SIGNALS
  // Under reset every output drops at once, which the rest check judges instead.
  task automatic judge_relations();
    since_p1_fall = p1 === 1'b0 && last_p1 === 1'b1 ? 0 : since_p1_fall + 1;
    since_p2_fall = p2 === 1'b0 && last_p2 === 1'b1 ? 0 : since_p2_fall + 1;
    if (since_p1_fall > 1000) since_p1_fall = 1000;
    if (since_p2_fall > 1000) since_p2_fall = 1000;

    if (p1 === 1'b1 && p2 === 1'b1) fail(P1_P2_GAP, "p1 and p2 both high");
    if (p2 === 1'b1 && last_p2 === 1'b0 && since_p1_fall < 2)
      fail(P1_P2_GAP, $sformatf("p2 rose %0d half slots after p1 fell", since_p1_fall));
    if (p1 === 1'b1 && last_p1 === 1'b0 && since_p2_fall < 2)
      fail(P1_P2_GAP, $sformatf("p1 rose %0d half slots after p2 fell", since_p2_fall));

    if (rst_n === 1'b1) begin
      if (p1 === 1'b0 && last_p1 === 1'b1 && last_p1e !== 1'b0) fail(P1E_BEFORE_P1, "p1 fell while p1e was still high");
      if (p2 === 1'b0 && last_p2 === 1'b1 && last_p2e !== 1'b0) fail(P2E_BEFORE_P2, "p2 fell while p2e was still high");
    end

    if (strobe === 1'b1 && p1e !== 1'b0) fail(STROBE_GATED, "strobe high while the top plates are held (p1e high)");
    if (strobe === 1'b1 && p2 !== 1'b0) fail(STROBE_BEFORE_P2, "strobe high in p2");

    // Samples are half a slot apart and outputs move only at clock edges, so hold low at the
    // sample before a rise means that it fell at least 1.56 ns before.
    if (hold === 1'b1 && (p1 === 1'b1 || p2 === 1'b1))
      fail(HOLD_OVERLAP, $sformatf("hold high with p1 %b p2 %b", p1, p2));
    if (p1 === 1'b1 && last_p1 === 1'b0 && last_hold !== 1'b0)
      fail(HOLD_BEFORE_P1, "p1 rose with hold high half a slot before");
    if (p2 === 1'b1 && last_p2 === 1'b0 && last_hold !== 1'b0)
      fail(HOLD_BEFORE_P2, "p2 rose with hold high half a slot before");
    if (hold === 1'b1 && (dacp !== 8'h00 || dacn !== 8'h00))
      fail(HOLD_DAC, $sformatf("dacp %b dacn %b while hold is high", dacp, dacn));

    if (p2 !== 1'b1 && (dacp !== 8'h00 || dacn !== 8'h00))
      fail(DAC_OUTSIDE_P2, $sformatf("dacp %b dacn %b while p2 is low", dacp, dacn));
    if (p2 === 1'b1 && last_p2 === 1'b1 && (dacp !== last_dacp || dacn !== last_dacn))
      fail(DAC_STEADY, $sformatf("dacp %b dacn %b to %b %b while p2 is high", last_dacp, last_dacn, dacp, dacn));
  endtask

  // SUMMARY
  // Every code, both sides of every threshold and a settled ready must have been judged at both
  // rates, with at least two releases and two mode changes, or the run proves too little.
  task automatic conclude();
    for (int rate = 0; rate < 2; rate++) begin
      for (int decision = 0; decision < 7; decision++)
        if (code_hits[rate][decision] == 0)
          fail(COVERAGE, $sformatf("code %0d never judged at mode %0d", decision, rate));
      for (int index = 0; index < 6; index++)
        for (int side = 0; side < 2; side++)
          if (side_hits[rate][index][side] == 0)
            fail(COVERAGE, $sformatf("no decision %s threshold %0.4f V at mode %0d", side ? "above" : "below", thresholds[index], rate));
      if (ready_hits[rate] == 0) fail(COVERAGE, $sformatf("ready never judged high at mode %0d", rate));
    end
    if (releases < 2) fail(COVERAGE, $sformatf("%0d reset releases reached a frame", releases));
    if (mode_changes < 2) fail(COVERAGE, $sformatf("%0d mode changes applied", mode_changes));

    for (int rule = 0; rule < RULES; rule++)
      if (rule_failures[rule] > PRINTED)
        $display("%s: %0d failures, the first %0d printed", rule_name(rule), rule_failures[rule], PRINTED);
    $display("logic: %0d releases, %0d mode changes judged", releases, mode_changes);
    for (int rate = 0; rate < 2; rate++)
      $display("logic: mode %0d, decisions judged by code %0d %0d %0d %0d %0d %0d %0d", rate,
               code_hits[rate][0], code_hits[rate][1], code_hits[rate][2], code_hits[rate][3],
               code_hits[rate][4], code_hits[rate][5], code_hits[rate][6]);
    $display("failures = %0d", failures);
  endtask

endmodule
