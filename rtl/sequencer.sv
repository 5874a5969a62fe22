// Phase generator and decision logic of the first residue stage.
`timescale 1ns / 10ps

module sequencer (
    input  logic       clk,       // 320 MHz, one slot a period
    input  logic       rst_n,     // asynchronous assert, synchronous release
    input  logic       lowrate,   // 5 MS/s request, asynchronous
    input  logic [5:0] cmp,       // comparator outputs, thermometer, bit 0 lowest
    output logic       p1,
    output logic       p1e,
    output logic       p2,
    output logic       p2e,
    output logic       hold,      // bottom plates on their hold level
    output logic       strobe,
    output logic [7:0] dacp,      // half k of the p side to vrefp
    output logic [7:0] dacn,      // half k of the p side to vrefn
    output logic [2:0] code,
    output logic       ready,
    output logic       mode       // applied lowrate, to the analog bias
);

  // RESET AND MODE SYNCHRONISERS
  logic [1:0] reset_sync;
  logic       running;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign running = reset_sync[1];

  logic [1:0] lowrate_sync;

  always_ff @(posedge clk)
    lowrate_sync <= {lowrate_sync[0], lowrate};

  // SLOT COUNTER
  // A frame is 16 slots at 20 MS/s and 64 at 5 MS/s, each phase one slot short of half a frame.
  logic [5:0] slot;
  logic [5:0] last_slot;
  logic [5:0] half;
  logic       frame_end;

  assign last_slot = mode ? 6'd63 : 6'd15;
  assign half      = mode ? 6'd32 : 6'd8;
  assign frame_end = slot == last_slot;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)          slot <= 6'd63;
    else if (!running)   slot <= last_slot;
    else if (frame_end)  slot <= 6'd0;
    else                 slot <= slot + 6'd1;

  // The mode follows the pin at once while in reset, so start-up runs at the bias that was asked for.
  always_ff @(posedge clk)
    if (!running || frame_end) mode <= lowrate_sync[1];

  // FRAME POSITIONS
  // Each set is the state of the slot that starts at the coming rising edge.
  logic [5:0] next_slot;
  logic       next_p1, next_p2, next_sample_end, next_capture_slot, next_read_slot;

  assign next_slot         = !running || frame_end ? 6'd0 : slot + 6'd1;
  assign next_p1           = running && next_slot < half - 6'd1;
  assign next_p2           = running && next_slot >= half && next_slot < last_slot;
  assign next_sample_end   = running && (next_slot == half - 6'd2 || next_slot == half - 6'd1);
  assign next_capture_slot = running && next_slot == half - 6'd1;
  assign next_read_slot    = running && next_slot == last_slot - 6'd1;

  // RISING-EDGE PHASES
  logic       p1e_hold;        // high from the p2 fall to the end of slot half-2
  logic       strobe_window;   // slots half-2 and half-1
  logic       p2e_window;
  logic       capture_slot;
  logic       read_slot;
  logic [6:0] thermometer;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      p1            <= 1'b0;
      p2            <= 1'b0;
      p1e_hold      <= 1'b1;
      strobe_window <= 1'b0;
      p2e_window    <= 1'b0;
      capture_slot  <= 1'b0;
      read_slot     <= 1'b0;
      dacp          <= 8'h00;
      dacn          <= 8'h00;
    end else begin
      p1            <= next_p1;
      p2            <= next_p2;
      p1e_hold      <= !running || next_p1 || next_slot == last_slot;
      strobe_window <= next_sample_end;
      p2e_window    <= next_p2;
      capture_slot  <= next_capture_slot;
      read_slot     <= next_read_slot;
      dacp          <= next_p2 ? {1'b0, thermometer} : 8'h00;
      dacn          <= next_p2 ? ~{1'b0, thermometer} : 8'h00;
    end

  // FALLING-EDGE PHASES
  // These move in the middle of a slot: the p1e fall with the strobe rise, the capture and the p2e fall.
  logic p1e_open;
  logic strobe_armed;
  logic p2e_open;
  logic [5:0] presorted;       // comparator outputs after the first layer of the sorting network
  logic [5:0] captured;
  logic [2:0] count;
  logic [2:0] decision;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      p1e_open     <= 1'b1;
      strobe_armed <= 1'b0;
      p2e_open     <= 1'b1;
      captured     <= 6'd0;
      decision     <= 3'd0;
    end else begin
      p1e_open     <= !strobe_window;
      strobe_armed <= strobe_window;
      p2e_open     <= !read_slot;
      if (capture_slot) captured <= presorted;
      decision     <= count;
    end

  assign p1e    = p1e_hold && p1e_open;
  assign strobe = strobe_window && strobe_armed;
  assign p2e    = p2e_window && p2e_open;

  // BOTTOM-PLATE HOLD
  // hold rises with the p1 or p2 fall and drops at the middle of the gap slot, so its switches are
  // open half a slot before the next p1 or p2 closes. It is high in reset and until the middle of
  // the slot before the first p1.
  logic hold_slot;
  logic hold_first_half;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) hold_slot <= 1'b1;
    else        hold_slot <= !next_p1 && !next_p2;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) hold_first_half <= 1'b1;
    else        hold_first_half <= !(running && hold_slot);

  assign hold = hold_slot && hold_first_half;

  // DECISION
  // The comparators resolve late in the slot before the capture, so only the first layer of the
  // sorting network comes before the capture register, and the other four make the thermometer
  // code in the half slot before p2 rises. The network moves any bubble to the top, so the number
  // of ones is the code, and a bubble moves the code by one and never by four.
  function automatic logic [5:0] exchange(input logic [5:0] bits, input int upper, input int lower);
    exchange        = bits;
    exchange[upper] = bits[upper] | bits[lower];
    exchange[lower] = bits[upper] & bits[lower];
  endfunction

  logic [5:0] ones;            // ones[k] when at least k + 1 comparators fired

  assign presorted = exchange(exchange(exchange(cmp, 0, 5), 1, 3), 2, 4);

  always_comb begin
    ones = captured;
    ones = exchange(exchange(ones, 1, 2), 3, 4);
    ones = exchange(exchange(ones, 0, 3), 2, 5);
    ones = exchange(exchange(exchange(ones, 0, 1), 2, 3), 4, 5);
    ones = exchange(exchange(ones, 1, 2), 3, 4);
  end

  always_comb begin
    count = 3'd0;
    for (int bit_index = 0; bit_index < 6; bit_index++)
      count = count + {2'b00, ones[bit_index]};
  end

  // Half k of the p side goes to vrefp for k up to the code, so D = code - 3.
  assign thermometer = {ones, 1'b1};

  // OUTPUT REGISTERS
  // The frame end at the release starts frame 0 and ends no frame, so it counts nothing.
  logic [5:0] settle_count;
  logic       started;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code         <= 3'd0;
      ready        <= 1'b0;
      settle_count <= 6'd0;
      started      <= 1'b0;
    end else if (!running) begin
      ready        <= 1'b0;
      settle_count <= 6'd0;
      started      <= 1'b0;
    end else if (frame_end) begin
      code    <= decision;
      started <= 1'b1;
      if (!started || mode != lowrate_sync[1]) begin
        ready        <= 1'b0;
        settle_count <= 6'd0;
      end else if (settle_count == 6'd63) ready <= 1'b1;
      else                                settle_count <= settle_count + 6'd1;
    end

endmodule

// Vector ports for ngspice's d_cosim, which maps a vector most significant bit first.
module sequencer_cosim (
    input  logic [8:0]  in_bits,    // clk, rst_n, lowrate, cmp[5:0]
    output logic [26:0] out_bits    // p1, p1e, p2, p2e, hold, strobe, dacp[7:0], dacn[7:0], code[2:0], ready, mode
);

  sequencer core (
      .clk    (in_bits[8]),
      .rst_n  (in_bits[7]),
      .lowrate(in_bits[6]),
      .cmp    (in_bits[5:0]),
      .p1     (out_bits[26]),
      .p1e    (out_bits[25]),
      .p2     (out_bits[24]),
      .p2e    (out_bits[23]),
      .hold   (out_bits[22]),
      .strobe (out_bits[21]),
      .dacp   (out_bits[20:13]),
      .dacn   (out_bits[12:5]),
      .code   (out_bits[4:2]),
      .ready  (out_bits[1]),
      .mode   (out_bits[0])
  );

endmodule
