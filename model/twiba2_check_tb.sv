// Self-checking bench of the TWIBA release-2 model against its own DC equations.
`timescale 1ns / 1ps

`define CHECK2_PARAMETERS \
    .CM_LOW(CM_LOW), .CM_MID(CM_MID), .CM_HIGH(CM_HIGH), \
    .GM_LOW(GM_LOW), .GM_MID(GM_MID), .GM_HIGH(GM_HIGH), \
    .G_IN_LOW(G_IN), .G_IN_MID(G_IN), .G_IN_HIGH(G_IN), \
    .C_I_LOW(C_I), .C_I_MID(C_I), .C_I_HIGH(C_I), \
    .GM_POLE(3e6), .G_O(G_O), .C_O(C_O), .V_OS(V_OS), .R_ON_IN(R_ON_IN), .R_ON_OUT(R_ON_OUT), \
    .GM2(GM2), .G_O2(G_O2), .C_D(C_D), .C_M(C_M), .R_Z(R_Z), .V_OS2(V_OS2), \
    .R_IN(R_IN), .C_IN(C_IN), .R_F(R_F), .C_F(C_F), .C_SUM(C_SUM), .C_AMP(C_AMP), \
    .R_FILTER(R_FILTER), .C_FILTER(C_FILTER), .C_LOAD(C_LOAD), .RRL_GAIN(RRL_GAIN), \
    .CM_OUT_ERROR(CM_OUT_ERROR)

module twiba2_check_tb;

  // KNOWN PARAMETERS
  // Round figures. The loop gain is held near 100, far below the amplifier's,
  // and the chopped capacitances are large, so that a term left out or
  // doubled moves the gain by more than the tolerance.
  localparam real CM_LOW = 0.5, CM_MID = 0.8, CM_HIGH = 1.1;
  localparam real GM_LOW = 8e-6, GM_MID = 10e-6, GM_HIGH = 12e-6;
  localparam real G_IN = 1e-9, C_I = 20e-12, G_O = 0.1e-6, C_O = 2e-12;
  localparam real R_ON_IN = 2e3, R_ON_OUT = 1e3, V_OS = 2e-3;
  localparam real GM2 = 40e-6, G_O2 = 0.2e-6, C_D = 0.25e-12, C_M = 10e-12, R_Z = 56e3;
  localparam real V_OS2 = 1e-3;
  localparam real R_IN = 125e3, C_IN = 22e-12, R_F = 2.5e6, C_F = 3.5e-12;
  localparam real C_SUM = 4e-12, C_AMP = 3.5e-12;
  localparam real R_FILTER = 25e3, C_FILTER = 20e-12, C_LOAD = 2e-12;
  localparam real RRL_GAIN = -2e-7, CM_OUT_ERROR = 2e-3;
  localparam real TOLERANCE = 2e-4;

  real vdd, inp, inn, vocm, outp, outn;
  logic ph1, ph2, hold;
  real zero = 0.0;
  int failures = 0;

  twiba2 #(`CHECK2_PARAMETERS, .NOISE_DENSITY(0.0)) dut (
    .vdd(vdd), .vss(zero), .inp(inp), .inn(inn), .vocm(vocm),
    .ph1(ph1), .ph2(ph2), .hold(hold), .outp(outp), .outn(outn)
  );

  // Two noisy copies with the same SEED, which must still draw apart. They
  // are powered for their first 20 us only, to keep the bench short.
  real noisy_vdd, noisy_a_p, noisy_a_n, noisy_b_p, noisy_b_n;

  twiba2 #(`CHECK2_PARAMETERS, .NOISE_DENSITY(150e-9)) noisy_a (
    .vdd(noisy_vdd), .vss(zero), .inp(inp), .inn(inn), .vocm(vocm),
    .ph1(ph1), .ph2(ph2), .hold(hold), .outp(noisy_a_p), .outn(noisy_a_n)
  );

  twiba2 #(`CHECK2_PARAMETERS, .NOISE_DENSITY(150e-9)) noisy_b (
    .vdd(noisy_vdd), .vss(zero), .inp(inp), .inn(inn), .vocm(vocm),
    .ph1(ph1), .ph2(ph2), .hold(hold), .outp(noisy_b_p), .outn(noisy_b_n)
  );

  // EQUATIONS
  // Half-circuit DC output, choppers static in ph1 and the RRL held, for half
  // the input, with stage 1's output conductance g_stage and the conductance
  // g_input that the OTA input path draws from the sum node. Stage 1 drives
  // its own output conductance, the output chopper crosses, and the driver
  // drives Rf and its own conductance.
  //   x = gm (alpha s + Vos/2) / g_stage,  d = -x
  //   a (G_O2 + 1/Rf) = -GM2 (d + Vos2/2) - s/Rf
  //   (u - s)/Rin - (a + s)/Rf - g_input s = 0
  function real dc_output(input real input_half, input real gm, input real alpha,
                          input real g_stage, input real g_input, input real offset,
                          input real offset2);
    real slope, intercept, sum;
    slope = (GM2 * gm * alpha / g_stage - 1.0 / R_F) / (G_O2 + 1.0 / R_F);
    intercept = (GM2 * gm * 0.5 * offset / g_stage - GM2 * 0.5 * offset2) / (G_O2 + 1.0 / R_F);
    sum = (input_half / R_IN - intercept / R_F) / (1.0 / R_IN + 1.0 / R_F + g_input + slope / R_F);
    return slope * sum + intercept;
  endfunction

  // the OTA input behind the input chopper's switch
  localparam real ALPHA = 1.0 / (1.0 + G_IN * R_ON_IN);
  localparam real G_SERIES = G_IN / (1.0 + G_IN * R_ON_IN);

  // a capacitor that a chopper flips twice a period, as a conductance to ground
  function real flipped(input real capacitance);
    return 4.0 * 20e3 * capacitance;
  endfunction

  function real chopped_output(input real input_half);
    return 2.0 * dc_output(input_half, GM_MID, ALPHA, G_O + flipped(C_O), G_SERIES + flipped(C_I),
                           0.0, V_OS2);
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

  task automatic check_below(input string name, input real got, input real limit);
    if (got != got || !(got <= limit)) begin
      failures++;
      $display("FAIL  %s: %g, %g or less expected", name, got, limit);
    end else
      $display("pass  %s: %g", name, got);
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

  // Mean and peak-to-peak of outp - outn over whole chop periods.
  task automatic average(input int periods, output real mean, output real peak_to_peak);
    real sum, low, high;
    sum = 0.0;
    low = outp - outn;
    high = low;
    repeat (periods * 2500) begin
      #20;
      sum += outp - outn;
      low = outp - outn < low ? outp - outn : low;
      high = outp - outn > high ? outp - outn : high;
    end
    mean = sum / (periods * 2500);
    peak_to_peak = high - low;
  endtask

  real mean, want, quiet, ripple, held_ripple, settled_ripple;

  initial begin
    vdd = 0.0; noisy_vdd = 1.8; inp = 0.8; inn = 0.8; vocm = 0.9; hold = 1;
    #1000;
    check("unpowered outp at vss", outp, 0.0, 0.0);

    // seed per instance
    #19000;
    if (noisy_a_p == noisy_b_p) begin
      failures++;
      $display("FAIL  two instances with the same SEED make the same noise");
    end else
      $display("pass  two instances with the same SEED draw apart");
    noisy_vdd = 0.0;

    // STATIC, RRL HELD
    // Both offsets reach the output, amplified.
    vdd = 1.8;
    #300000;
    average(4, quiet, ripple);
    check("offset, static", quiet,
          2.0 * dc_output(0.0, GM_MID, ALPHA, G_O, G_SERIES, V_OS, V_OS2), TOLERANCE);
    inp = 0.8 + 10e-3; inn = 0.8 - 10e-3;
    #250000;
    average(4, mean, ripple);
    want = 2.0 * dc_output(10e-3, GM_MID, ALPHA, G_O, G_SERIES, V_OS, V_OS2);
    check("gain, static, CM 0.8 V", (mean - quiet) / 20e-3, (want - quiet) / 20e-3, TOLERANCE);
    check("output CM", 0.5 * (outp + outn), vocm + CM_OUT_ERROR, 1e-9);

    inp = 1.1 + 10e-3; inn = 1.1 - 10e-3;
    #250000;
    average(4, mean, ripple);
    check("output, static, CM 1.1 V", mean,
          2.0 * dc_output(10e-3, GM_HIGH, ALPHA, G_O, G_SERIES, V_OS, V_OS2), TOLERANCE);

    // CHOPPING, RRL HELD
    // Stage 1's offset averages out over whole periods, the driver's does
    // not, and the flipped capacitances load the sum node and stage 1.
    chopping = 1;
    inp = 0.8; inn = 0.8;
    @(posedge ph1);
    #300000;
    @(posedge ph1);
    average(4, quiet, held_ripple);
    check("offset, chopped, whole periods", quiet, chopped_output(0.0), 2e-2);
    inp = 0.8 + 10e-3; inn = 0.8 - 10e-3;
    #300000;
    @(posedge ph1);
    average(4, mean, ripple);
    want = chopped_output(10e-3) - chopped_output(0.0);
    check("gain, chopped", (mean - quiet) / 20e-3, want / 20e-3, 1e-3);
    check("injection with hold asserted", dut.injection, 0.0, 0.0);

    // RRL RELEASED
    // It settles where its current cancels stage 1's offset current, which
    // leaves no ripple.
    inp = 0.8; inn = 0.8;
    hold = 0;
    #600000;
    @(posedge ph1);
    average(4, mean, settled_ripple);
    check("injection, RRL settled", dut.injection, -0.5 * GM_MID * V_OS, 1e-2);
    check_below("ripple, RRL settled, share of the held ripple", settled_ripple / held_ripple,
                0.02);

    // HOLD AGAIN
    hold = 1;
    #100;
    check("injection with hold asserted again", dut.injection, 0.0, 0.0);
    #150000;
    @(posedge ph1);
    average(4, mean, ripple);
    check("ripple, hold asserted again", ripple, held_ripple, 2e-2);

    // RANGES
    // A 200 mV input drives the outputs into their swing.
    check("no range warning in range", dut.warnings, 0.0, 0.0);
    inp = 0.8 + 100e-3; inn = 0.8 - 100e-3;
    #100000;
    check("outp held at the swing", outp, vdd - 0.25, 1e-12);
    check("outn held at the swing", outn, 0.25, 1e-12);
    check("one warning for the clipped output", dut.warnings, 1.0, 0.0);
    inp = 1.3; inn = 1.3;
    #20000;
    check("a warning for the input CM", dut.warnings, 2.0, 0.0);
    vdd = 2.2;
    #20000;
    check("a warning for the supply", dut.warnings, 3.0, 0.0);

    if (failures > 0)
      $fatal(1, "twiba2_check_tb: %0d failed", failures);
    $display("twiba2_check_tb: all passed");
    $finish;
  end

endmodule
