// Real-number model of the first residue stage, with parameters from the block runs of one corner.
`timescale 1ns / 1fs

module stage_model #(
    parameter string PARAMETER_FILE = "",   // +stage_params=PATH overrides
    parameter real   STEP_NS = 0.078125     // a twentieth of the half slot, so every read lands on a step
) (
    input  real        vin,                 // vinp - vinn, V
    input  real        vref,                // vrefp - vrefn, V
    input  logic       p1,
    input  logic       p1e,
    input  logic       p2,
    input  logic       p2e,
    input  logic       strobe,
    input  logic [7:0] dacp,                // half k of the p side to vrefp
    input  logic [7:0] dacn,
    output logic [5:0] cmp,                 // thermometer, bit 0 lowest
    output real        residue              // vop - von, V
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real PI = 3.14159265358979;

  // PARAMETERS
  real a0_db, beta, crossover_mhz, pole2_mhz, slew_v_per_us, offset_mv, noise_uv, cs_ff, temp_c;
  real threshold [6];

  real closed_loop_gain;   // 1 / (1 + 1 / (A0 beta))
  real omega_unity;        // rad/ns, loop gain wu / (s (1 + s / p2))
  real omega_pole2;        // rad/ns
  real slew;               // V/ns
  real sample_sigma;       // V at the input, kT/C of the sampling instant
  real hold_sigma;         // V at the output
  bit  noise_on;
  integer noise_seed;

  function automatic real finite_value(input string file, input string name, input string text);
    real number;
    if ($sscanf(text, "%f", number) != 1 || number != number || number - number != 0.0)
      $fatal(1, "stage_model: parameter %s in %s is not a finite number ('%s')", name, file, text);
    return number;
  endfunction

  localparam int PARAMETERS = 15;
  string NAMES [PARAMETERS] = '{
      "a0_db", "beta", "crossover_mhz", "pole2_mhz", "slew_v_per_us", "offset_mv", "noise_uv", "cs_ff", "temp_c",
      "threshold_1_mv", "threshold_2_mv", "threshold_3_mv", "threshold_4_mv", "threshold_5_mv",
      "threshold_6_mv"};

  task automatic read_parameters(input string file);
    integer handle;
    string  line, name, text;
    real    value [PARAMETERS];
    bit     found [PARAMETERS];

    foreach (found[index]) found[index] = 1'b0;
    handle = $fopen(file, "r");
    if (handle == 0) $fatal(1, "stage_model: parameter file %s cannot be read", file);
    while (!$feof(handle)) begin
      line = "";
      void'($fgets(line, handle));
      if ($sscanf(line, "%s = %s", name, text) == 2)
        foreach (NAMES[index])
          if (name == NAMES[index]) begin
            value[index] = finite_value(file, name, text);
            found[index] = 1'b1;
          end
    end
    $fclose(handle);

    foreach (NAMES[index])
      if (!found[index]) $fatal(1, "stage_model: parameter %s is missing from %s", NAMES[index], file);

    a0_db         = value[0];
    beta          = value[1];
    crossover_mhz = value[2];
    pole2_mhz     = value[3];
    slew_v_per_us = value[4];
    offset_mv     = value[5];
    noise_uv      = value[6];
    cs_ff         = value[7];
    temp_c        = value[8];
    for (int index = 0; index < 6; index++)
      threshold[index] = value[9 + index] * 1e-3;

    if (beta <= 0.0 || beta >= 1.0) $fatal(1, "stage_model: beta %g in %s lies outside 0 to 1", beta, file);
    if (crossover_mhz <= 0.0 || pole2_mhz <= 0.0 || slew_v_per_us <= 0.0 || cs_ff <= 0.0 || noise_uv < 0.0)
      $fatal(1, "stage_model: crossover, second pole, slew and cs must be positive in %s", file);
  endtask

  initial begin
    string file;
    real omega_crossover, gain;

    file = PARAMETER_FILE;
    void'($value$plusargs("stage_params=%s", file));
    if (file == "") $fatal(1, "stage_model: no parameter file (give +stage_params=PATH)");
    read_parameters(file);

    noise_on = !$test$plusargs("noiseless");
    noise_seed = 1;
    void'($value$plusargs("noise_seed=%d", noise_seed));

    gain = $pow(10.0, a0_db / 20.0);
    closed_loop_gain = 1.0 / (1.0 + 1.0 / (gain * beta));

    // The loop crosses 0 dB exactly at the measured crossover.
    omega_crossover = 2.0 * PI * crossover_mhz * 1e-3;
    omega_pole2 = 2.0 * PI * pole2_mhz * 1e-3;
    omega_unity = omega_crossover * $sqrt(1.0 + (omega_crossover / omega_pole2) ** 2);
    slew = slew_v_per_us * 1e-3;

    sample_sigma = $sqrt(BOLTZMANN * (temp_c + 273.15) / (2.0 * beta * cs_ff * 1e-15));
    hold_sigma = noise_uv * 1e-6;
    prepare_steps(STEP_NS);
  end

  function automatic real gaussian(input real sigma);
    return sigma * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
  endfunction

  // SAMPLING
  real sample;

  always @(negedge p1e) if (p1)
    sample = vin + (noise_on ? gaussian(sample_sigma) : 0.0);

  // SUB-ADC
  // The comparators fire on the strobe and return low in their reset, like the StrongARM's q.
  always @(strobe)
    for (int index = 0; index < 6; index++)
      cmp[index] = strobe && sample > threshold[index];

  // DAC
  // D is the count of p-side halves on vrefp minus 4, read while the drive is applied.
  function automatic real level(input logic [7:0] halves);
    int count = 0;
    for (int index = 0; index < 8; index++)
      count += halves[index];
    return count - 4;
  endfunction

  // HOLD
  // u is the Miller integrator and x the output behind the second pole:
  //   du/dt = clip(wu (vfinal - x), slew),  dx/dt = p2 (u - x)
  // Unclipped, this is the closed loop 1 / (1 + s / wu + s^2 / (wu p2)), and a step of it is
  // exactly the transition matrix exp(A h) of the errors (x - vfinal, u - vfinal), taken once
  // from its series.
  real x, u, vfinal, hold_noise;
  real phi_xx, phi_xu, phi_ux, phi_uu;   // exp(A h) for the errors (x, u)
  real pole2_decay;                       // exp(-p2 h)

  task automatic prepare_steps(input real h);
    real a_xx, a_xu, a_ux;                // A h, whose fourth entry is 0
    real term_xx, term_xu, term_ux, term_uu, next_xx, next_xu, next_ux, next_uu;
    a_xx = -omega_pole2 * h;
    a_xu = omega_pole2 * h;
    a_ux = -omega_unity * h;
    phi_xx = 1.0;
    phi_xu = 0.0;
    phi_ux = 0.0;
    phi_uu = 1.0;
    term_xx = 1.0;
    term_xu = 0.0;
    term_ux = 0.0;
    term_uu = 1.0;
    for (int order = 1; order < 30; order++) begin
      next_xx = (term_xx * a_xx + term_xu * a_ux) / order;
      next_xu = term_xx * a_xu / order;
      next_ux = (term_ux * a_xx + term_uu * a_ux) / order;
      next_uu = term_ux * a_xu / order;
      term_xx = next_xx;
      term_xu = next_xu;
      term_ux = next_ux;
      term_uu = next_uu;
      phi_xx += term_xx;
      phi_xu += term_xu;
      phi_ux += term_ux;
      phi_uu += term_uu;
    end
    pole2_decay = $exp(-omega_pole2 * h);
  endtask

  task automatic advance(input real h);
    real rate = omega_unity * (vfinal - x);
    real error_x = x - vfinal;
    real error_u = u - vfinal;
    real lag;
    if (rate > slew || rate < -slew) begin
      // Slewing: u ramps, and x trails it by slew / p2 once the second pole has settled.
      rate = rate > 0.0 ? slew : -slew;
      lag = x - u + rate / omega_pole2;
      u += rate * h;
      x = u - rate / omega_pole2 + lag * pole2_decay;
    end else begin
      x = vfinal + phi_xx * error_x + phi_xu * error_u;
      u = vfinal + phi_ux * error_x + phi_uu * error_u;
    end
  endtask

  initial begin
    x = 0.0;
    u = 0.0;
    residue = 0.0;
    cmp = 6'b0;
    forever begin
      @(posedge p2);
      hold_noise = noise_on ? gaussian(hold_sigma) : 0.0;
      // The offset is the hold network's mean full-scale error in its own step run, which the
      // static gain does not give.
      while (p2) begin
        vfinal = closed_loop_gain * (4.0 * sample - level(dacp) * vref) + offset_mv * 1e-3;
        residue = x + hold_noise;
        #(STEP_NS);
        advance(STEP_NS);
      end
      // Reset: outputs, first-stage outputs and Cc nodes shorted.
      x = 0.0;
      u = 0.0;
      residue = 0.0;
    end
  end

endmodule
