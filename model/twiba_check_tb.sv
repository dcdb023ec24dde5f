// Self-checking bench of the TWIBA model against its own DC equations.
`timescale 1ns / 1ps

`define CHECK_PARAMETERS \
    .CM_LOW(CM_LOW), .CM_MID(CM_MID), .CM_HIGH(CM_HIGH), \
    .GM_LOW(GM_LOW), .GM_MID(GM_MID), .GM_HIGH(GM_HIGH), \
    .G_IN_LOW(G_IN), .G_IN_MID(G_IN), .G_IN_HIGH(G_IN), \
    .C_I_LOW(C_I), .C_I_MID(C_I), .C_I_HIGH(C_I), \
    .G_O(G_O), .C_O(C_O), .GM_POLE(3e6), .V_OS(V_OS), .R_ON_IN(R_ON), .R_ON_OUT(R_ON), \
    .R_IN(R_IN), .C_IN(C_IN), .R_F(R_F), .C_F(C_F), .C_SUM(C_SUM), .C_AMP(C_AMP), \
    .R_FILTER(R_FILTER), .C_FILTER(C_FILTER), .C_LOAD(C_LOAD), .CM_OUT_ERROR(CM_OUT_ERROR)

module twiba_check_tb;

  // KNOWN PARAMETERS
  // Round figures near the amplifier's, each chosen so that a term left out
  // or doubled moves the gain by more than the tolerance.
  localparam real CM_LOW = 0.5, CM_MID = 0.8, CM_HIGH = 1.1;
  localparam real GM_LOW = 80e-6, GM_MID = 100e-6, GM_HIGH = 130e-6;
  localparam real G_IN = 0.3e-6, C_I = 2e-12, G_O = 0.2e-6, C_O = 0.15e-12;
  localparam real R_ON = 12e3, V_OS = 1e-3;
  localparam real R_IN = 400e3, C_IN = 34e-12, R_F = 8.2e6, C_F = 1.8e-12;
  localparam real C_SUM = 1e-12, C_AMP = 5.5e-12;
  localparam real R_FILTER = 2.5e6, C_FILTER = 4.4e-12, C_LOAD = 2e-12;
  localparam real CM_OUT_ERROR = 3e-3;
  localparam real TOLERANCE = 2e-4;

  real vdd, inp, inn, vocm, outp, outn;
  logic ph1, ph2;
  real zero = 0.0;
  int failures = 0;

  twiba #(`CHECK_PARAMETERS, .NOISE_DENSITY(0.0)) dut (
    .vdd(vdd), .vss(zero), .inp(inp), .inn(inn), .vocm(vocm),
    .ph1(ph1), .ph2(ph2), .outp(outp), .outn(outn)
  );

  // Two noisy copies with the same SEED, which must still draw apart.
  real noisy_a_p, noisy_a_n, noisy_b_p, noisy_b_n;

  twiba #(`CHECK_PARAMETERS, .NOISE_DENSITY(150e-9)) noisy_a (
    .vdd(vdd), .vss(zero), .inp(inp), .inn(inn), .vocm(vocm),
    .ph1(ph1), .ph2(ph2), .outp(noisy_a_p), .outn(noisy_a_n)
  );

  twiba #(`CHECK_PARAMETERS, .NOISE_DENSITY(150e-9)) noisy_b (
    .vdd(vdd), .vss(zero), .inp(inp), .inn(inn), .vocm(vocm),
    .ph1(ph1), .ph2(ph2), .outp(noisy_b_p), .outn(noisy_b_n)
  );

  // The model benches' chop clock, whose period is measured here.
  logic clock_ph1, clock_ph2;
  twiba_chop_clock clock (.ph1(clock_ph1), .ph2(clock_ph2));

  realtime clock_rises[$];
  realtime ph2_rise, ph2_high;
  always @(posedge clock_ph1) if ($realtime > 0) clock_rises.push_back($realtime);
  always @(posedge clock_ph2) ph2_rise = $realtime;
  always @(negedge clock_ph2) ph2_high = $realtime - ph2_rise;

  // EQUATIONS
  // Half-circuit DC output for half the input and half the OTA offset, with
  // conductances g_sum at the sum node and g_amp at ampp/ampn (a side).
  function real dc_output(input real input_half, input real offset_half, input real gm,
                          input real g_sum, input real g_amp);
    real a11, a12, a21, a22, b1, b2;
    a11 = 1.0 / R_IN + 1.0 / R_F + g_sum;
    a12 = 1.0 / R_F;
    a21 = gm - 1.0 / R_F;
    a22 = -(g_amp + 1.0 / R_F);
    b1 = input_half / R_IN;
    b2 = -gm * offset_half;
    return (a11 * b2 - b1 * a21) / (a11 * a22 - a12 * a21);
  endfunction

  function real chopper_conductance(input real capacitance);
    return 2.0 * 20e3 * capacitance * (1.0 - $exp(-1.0 / (2.0 * 20e3 * R_ON * capacitance)));
  endfunction

  function real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  task automatic check(input string name, input real got, input real want, input real tolerance);
    if (got != got || want != want || magnitude(got - want) > tolerance * magnitude(want) + 1e-9) begin
      failures++;
      $display("FAIL  %s: %g, %g expected", name, got, want);
    end else
      $display("pass  %s: %g", name, got);
  endtask

  task automatic check_number(input real value);
    if (value != value) begin
      failures++;
      $display("FAIL  output is not a number at %t", $realtime);
    end
  endtask

  // STIMULUS
  bit chopping = 0;
  always begin
    if (chopping) begin
      ph1 = 1; ph2 = 0; #24800;
      ph1 = 0; #200;
      ph2 = 1; #24800;
      ph2 = 0; #200;
    end else begin
      ph1 = 1; ph2 = 0; #1000;
    end
  end

  always #1000 begin
    check_number(outp);
    check_number(outn);
  end

  // Mean of outp - outn over whole chop periods.
  task automatic average(input int periods, output real mean);
    real sum;
    sum = 0.0;
    repeat (periods * 2500) begin
      #20;
      sum += outp - outn;
    end
    mean = sum / (periods * 2500);
  endtask

  real mean, want, quiet, period_error;

  initial begin
    vdd = 0.0; inp = 0.8; inn = 0.8; vocm = 0.9;
    #1000;
    check("unpowered outp at vss", outp, 0.0, 0.0);

    // DC gain, choppers static: the OTA offset is amplified, not chopped
    vdd = 1.8;
    #500000;
    average(4, quiet);
    check("offset, static", quiet, 2.0 * dc_output(0.0, 0.5 * V_OS, GM_MID, G_IN, G_O), TOLERANCE);
    inp = 0.8 + 10e-3; inn = 0.8 - 10e-3;
    #500000;
    average(4, mean);
    want = 2.0 * dc_output(10e-3, 0.5 * V_OS, GM_MID, G_IN, G_O);
    check("gain, static, CM 0.8 V", (mean - quiet) / 20e-3, (want - quiet) / 20e-3, TOLERANCE);
    check("output CM", 0.5 * (outp + outn), vocm + CM_OUT_ERROR, 1e-9);

    // gain at the top of the CM range
    inp = 1.1 + 10e-3; inn = 1.1 - 10e-3;
    #500000;
    average(4, mean);
    check("output, static, CM 1.1 V", mean,
           2.0 * dc_output(10e-3, 0.5 * V_OS, GM_HIGH, G_IN, G_O), TOLERANCE);

    // chopping: the offset averages out over whole periods, and the flipped
    // capacitances load the sum node and ampp/ampn
    chopping = 1;
    inp = 0.8; inn = 0.8;
    @(posedge ph1);
    #500000;
    @(posedge ph1);
    average(4, quiet);
    check("offset, chopped, whole periods", quiet + 1.0, 1.0, 2e-6);
    inp = 0.8 + 10e-3; inn = 0.8 - 10e-3;
    #500000;
    @(posedge ph1);
    average(4, mean);
    want = 2.0 * dc_output(10e-3, 0.0, GM_MID, G_IN + 2.0 * chopper_conductance(C_I),
                           G_O + 2.0 * chopper_conductance(C_O));
    check("gain, chopped", (mean - quiet) / 20e-3, want / 20e-3, 1e-3);

    // chop clock: every period exactly 50 us, ph2 high for 24.8 us
    if (clock_rises.size() < 5) begin
      failures++;
      $display("FAIL  chop clock: %0d rising edges of ph1", clock_rises.size());
    end else begin
      period_error = 0.0;
      for (int k = 1; k < clock_rises.size(); k++)
        period_error = magnitude(clock_rises[k] - clock_rises[k - 1] - 50000.0) > period_error
                       ? magnitude(clock_rises[k] - clock_rises[k - 1] - 50000.0) : period_error;
      check($sformatf("chop clock, largest period error over %0d periods (ns)",
                      clock_rises.size() - 1), period_error, 0.0, 0.0);
    end
    check("chop clock ph2 high (ns)", ph2_high, 24800.0, 0.0);

    // seed per instance
    if (noisy_a_p == noisy_b_p) begin
      failures++;
      $display("FAIL  two instances with the same SEED make the same noise");
    end else
      $display("pass  two instances with the same SEED draw apart");

    // output swing: a 200 mV input drives the outputs into their swing
    check("no range warning in range", dut.warnings, 0.0, 0.0);
    inp = 0.8 + 100e-3; inn = 0.8 - 100e-3;
    #200000;
    check("outp held at the swing", outp, vdd - 0.25, 1e-12);
    check("outn held at the swing", outn, 0.25, 1e-12);
    check("one warning for the clipped output", dut.warnings, 1.0, 0.0);

    // supply and input CM out of range
    inp = 1.3; inn = 1.3;
    #20000;
    check("a warning for the input CM", dut.warnings, 2.0, 0.0);
    vdd = 2.2;
    #20000;
    check("a warning for the supply", dut.warnings, 3.0, 0.0);

    if (failures > 0)
      $fatal(1, "twiba_check_tb: %0d failed", failures);
    $display("twiba_check_tb: all passed");
    $finish;
  end

endmodule
