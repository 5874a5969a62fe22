// Real-number stage under the sequencer: full-scale steps, a sine near Nyquist or a slow ramp.
`timescale 1ns / 1fs

module stage_model_tb;

  localparam real CLOCK_NS = 3.125;      // 320 MHz, 20 MS/s
  localparam real VREF = 0.5;
  localparam int  WARM_UP = 4;
  localparam int  BACK_END_BITS = 10;

  // SINE
  // 511 cycles in 1024 conversions: coherent, and every conversion sees its own phase.
  localparam int  POINTS = 1024;
  localparam int  CYCLES = 511;
  localparam real AMPLITUDE = 0.499;

  // RAMP
  localparam int  BITS = 12;
  localparam int  PER_CODE = 16;
  localparam real OVERDRIVE = 0.002;     // past each end, so the end codes are full

  localparam real PI = 3.14159265358979;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       lowrate = 1'b0;
  logic [5:0] cmp;
  logic       p1, p1e, p2, p2e, hold, strobe, ready, mode;
  logic [7:0] dacp, dacn;
  logic [2:0] code;
  real        vin = 0.0;
  real        vref = VREF;
  real        residue;

  sequencer sequencer (
      .clk, .rst_n, .lowrate, .cmp, .p1, .p1e, .p2, .p2e, .hold, .strobe, .dacp, .dacn, .code, .ready,
      .mode
  );

  stage_model stage (
      .vin, .vref, .p1, .p1e, .p2, .p2e, .strobe, .dacp, .dacn, .cmp, .residue
  );

  always #(CLOCK_NS / 2) clk = !clk;

  typedef enum {STEP, SINE, RAMP} test_kind;
  test_kind kind = STEP;
  string test = "step";
  int    conversions;
  int    count;
  real   sine_frequency;           // 1/ns

  // STIMULUS
  // A step input changes once a conversion after its sample is taken. The sine and the ramp are
  // updated on every clock edge, so the p1e fall (on a falling edge) takes the value of its instant.
  function automatic real step_input(input int index);
    if (index < WARM_UP) return 0.0;
    return (index - WARM_UP) % 2 ? 0.5 : -0.5;
  endfunction

  function automatic real ramp_input(input real time_ns);
    real span = 1.0 + 2.0 * OVERDRIVE;
    real start = (WARM_UP + 0.5) * 50.0;
    return -0.5 - OVERDRIVE + span * (time_ns - start) / (count * 50.0);
  endfunction

  always @(clk)
    if (kind == SINE) vin = AMPLITUDE * $sin(2.0 * PI * sine_frequency * $realtime);
    else if (kind == RAMP) vin = ramp_input($realtime);

  // At a p2 rise the holds read so far number conversions, so this hold is that conversion and the
  // input is set for the next.
  always @(posedge p2)
    if (kind == STEP) vin = step_input(conversions + 1);

  // CONVERSIONS
  real sampled_vin [$];
  real sampled_at [$];
  real levels [$];
  real residues [$];

  // Each edge is taken inside its phase, so the first edges out of the unknown state are not.
  always @(negedge p1e) if (p1) begin
    sampled_vin.push_back(vin);
    sampled_at.push_back($realtime);
  end

  function automatic int halves_on_vrefp(input logic [7:0] halves);
    int total = 0;
    for (int half = 0; half < 8; half++)
      total += halves[half];
    return total;
  endfunction

  always @(negedge p2e) if (p2) begin
    levels.push_back(halves_on_vrefp(dacp) - 4);
    residues.push_back(residue);
    conversions++;
  end

  // BACK END
  // An ideal 10-bit quantiser over the 1 V full scale, mid-tread on half an LSB.
  function automatic real back_end(input real value);
    real lsb = 1.0 / (1 << BACK_END_BITS);
    real top = 0.5 - lsb / 2;
    real quantised = lsb * ($floor(value / lsb) + 0.5);
    if (quantised > top) return top;
    if (quantised < -top) return -top;
    return quantised;
  endfunction

  function automatic real reconstruct(input int index);
    return (levels[index] * VREF + back_end(residues[index])) / 4.0;
  endfunction

  // FIGURES
  task automatic step_figures;
    real worst = -1.0;
    for (int index = WARM_UP; index < conversions; index++) begin
      real ideal = 4.0 * sampled_vin[index] - levels[index] * VREF;
      real error_pct = (residues[index] - ideal) * 100.0;
      $display("conversion %2d vin %8.2f mV  D %+0d  residue %9.4f mV  ideal %9.4f mV  error %+.5f %%FS",
               index + 1, sampled_vin[index] * 1e3, $rtoi(levels[index]), residues[index] * 1e3,
               ideal * 1e3, error_pct);
      if ($abs(error_pct) > worst) worst = $abs(error_pct);
    end
    if (worst < 0.0) $fatal(1, "stage_model_tb: no full-scale conversion was read");
    $display("err_pct = %.6g", worst);
  endtask

  // Sine fit at the known frequency. Over whole cycles the cosine, sine and constant terms are
  // orthogonal, so each amplitude is a plain correlation.
  task automatic sine_figures;
    real in_phase = 0.0, quadrature = 0.0, mean = 0.0, noise = 0.0, signal;
    for (int index = WARM_UP; index < WARM_UP + POINTS; index++) begin
      real phase = 2.0 * PI * sine_frequency * sampled_at[index];
      in_phase += 2.0 / POINTS * reconstruct(index) * $cos(phase);
      quadrature += 2.0 / POINTS * reconstruct(index) * $sin(phase);
      mean += reconstruct(index) / POINTS;
    end
    for (int index = WARM_UP; index < WARM_UP + POINTS; index++) begin
      real phase = 2.0 * PI * sine_frequency * sampled_at[index];
      real fit = in_phase * $cos(phase) + quadrature * $sin(phase) + mean;
      noise += (reconstruct(index) - fit) ** 2 / POINTS;
    end
    signal = (in_phase ** 2 + quadrature ** 2) / 2.0;
    if (noise <= 0.0) $fatal(1, "stage_model_tb: the sine fit left no error, which no quantiser gives");
    $display("amplitude_v = %.6g", $sqrt(2.0 * signal));
    $display("sndr_db = %.6g", 10.0 * $log10(signal / noise));
  endtask

  // Code density of the slow ramp, end codes dropped, each inner code's width against the mean.
  task automatic ramp_figures;
    int  histogram [1 << BITS];
    int  codes = 1 << BITS;
    int  inner = 0;
    real width, dnl, inl = 0.0, worst_dnl = 0.0, worst_inl = 0.0;
    int  missing = 0;
    foreach (histogram[slot]) histogram[slot] = 0;
    for (int index = WARM_UP; index < conversions; index++) begin
      int output_code = $floor((reconstruct(index) + 0.5) * codes);
      if (output_code < 0) output_code = 0;
      if (output_code > codes - 1) output_code = codes - 1;
      histogram[output_code]++;
    end
    for (int slot = 1; slot < codes - 1; slot++) inner += histogram[slot];
    width = real'(inner) / (codes - 2);
    for (int slot = 1; slot < codes - 1; slot++) begin
      dnl = histogram[slot] / width - 1.0;
      inl += dnl;
      if (histogram[slot] == 0) missing++;
      if ($abs(dnl) > $abs(worst_dnl)) worst_dnl = dnl;
      if ($abs(inl) > $abs(worst_inl)) worst_inl = inl;
    end
    $display("dnl_lsb = %.4f", worst_dnl);
    $display("inl_lsb = %.4f", worst_inl);
    $display("missing_codes = %0d", missing);
  endtask

  initial begin
    void'($value$plusargs("test=%s", test));
    sine_frequency = real'(CYCLES) / POINTS / (16 * CLOCK_NS);
    if (test == "step") begin
      kind = STEP;
      count = WARM_UP + 4;
    end else if (test == "sine") begin
      kind = SINE;
      count = WARM_UP + POINTS;
    end else if (test == "ramp") begin
      kind = RAMP;
      count = WARM_UP + (1 << BITS) * PER_CODE;
    end else
      $fatal(1, "stage_model_tb: unknown test %s (step, sine or ramp)", test);

    repeat (8) @(posedge clk);
    rst_n = 1'b1;
    wait (conversions == count);
    #1;

    case (kind)
      STEP: step_figures();
      SINE: sine_figures();
      RAMP: ramp_figures();
    endcase
    $finish;
  end

endmodule
