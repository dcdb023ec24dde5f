// Real-number model of the TWIBA chopper-stabilized instrumentation amplifier.
`timescale 1ns / 1ps

module twiba #(
  // OTA at three input common modes (V), from the block run
  parameter real CM_LOW = 0.0,
  parameter real CM_MID = 0.0,
  parameter real CM_HIGH = 0.0,
  parameter real GM_LOW = 0.0,         // S, differential output current over differential input
  parameter real GM_MID = 0.0,
  parameter real GM_HIGH = 0.0,
  parameter real G_IN_LOW = 0.0,       // S, input conductance a side (bulk junctions)
  parameter real G_IN_MID = 0.0,
  parameter real G_IN_HIGH = 0.0,
  parameter real C_I_LOW = 0.0,        // F, OTA-side input capacitance a side, with chopper_in
  parameter real C_I_MID = 0.0,
  parameter real C_I_HIGH = 0.0,
  parameter real G_O = 0.0,            // S, output conductance a side
  parameter real C_O = 0.0,            // F, OTA-side output capacitance a side, with chopper_out
  parameter real GM_POLE = 0.0,        // Hz, where Gm is 3 dB down
  parameter real V_OS = 0.0,           // V, OTA input offset, differential
  parameter real R_ON_IN = 0.0,        // Ohm, input chopper switch
  parameter real R_ON_OUT = 0.0,       // Ohm, output chopper switch

  // feedback network, a side
  parameter real R_IN = 0.0,
  parameter real C_IN = 0.0,           // across R_IN
  parameter real R_F = 0.0,
  parameter real C_F = 0.0,            // across R_F
  parameter real C_SUM = 0.0,          // sump/sumn to ground
  parameter real C_AMP = 0.0,          // ampp/ampn to ground, Cc included

  // ripple filter and load, a side
  parameter real R_FILTER = 0.0,
  parameter real C_FILTER = 0.0,       // differential capacitance of outp/outn, referred to a side
  parameter real C_LOAD = 0.0,         // ADC input a side

  // output common mode, noise, time step
  parameter real CM_OUT_ERROR = 0.0,   // V, output CM less vocm
  parameter real NOISE_DENSITY = 0.0,  // V/rtHz, input-referred, in band
  parameter int SEED = 1,              // mixed with the instance's path, so every instance differs
  parameter real VDD_MIN = 1.62,       // V, lowest specified supply
  parameter real VDD_MAX = 1.98,       // V, highest specified supply
  parameter real OUT_HEADROOM = 0.25,  // V, least distance of outp/outn from either rail
  parameter real STEP = 20e-9          // s
) (
  input real vdd,
  input real vss,
  input real inp,
  input real inn,
  input real vocm,
  input logic ph1,
  input logic ph2,
  output real outp,
  output real outn
);

  localparam real PI = 3.141592653589793;
  localparam real STEP_NS = STEP * 1e9;

  // STATE
  // Half-circuit voltages, each half of the differential one: the sum node s,
  // the amplifier output a (ampp/ampn side), the filter output o, and the
  // OTA's output current y before the output chopper.
  real s, a, o, y;
  real input_half, input_half_last;
  real chop_frequency, previous_rise, last_rise;   // ns for the times
  int chop;
  bit powered;

  localparam string MODEL_NAME = "twiba";   // for the range warnings
  `include "twiba_common.svh"

  // PARAMETER CHECK
  initial begin
    if (!(CM_LOW < CM_MID && CM_MID < CM_HIGH))
      $fatal(1, "twiba: common modes %g, %g, %g are not in order", CM_LOW, CM_MID, CM_HIGH);
    if (!(GM_LOW > 0 && GM_MID > 0 && GM_HIGH > 0 && G_O > 0 && C_O > 0 && GM_POLE > 0
          && C_I_LOW > 0 && C_I_MID > 0 && C_I_HIGH > 0
          && G_IN_LOW >= 0 && G_IN_MID >= 0 && G_IN_HIGH >= 0
          && R_ON_IN > 0 && R_ON_OUT > 0 && R_IN > 0 && C_IN > 0 && R_F > 0 && C_F > 0
          && C_SUM >= 0 && C_AMP > 0 && R_FILTER > 0 && C_FILTER > 0 && C_LOAD >= 0
          && NOISE_DENSITY >= 0 && STEP > 0))
      $fatal(1, "twiba: a block parameter is missing or not positive");
    s = 0.0;
    a = 0.0;
    o = 0.0;
    y = 0.0;
    input_half_last = 0.0;
    previous_rise = -1.0;
    last_rise = -1.0;
    random_state = 64'h9E3779B97F4A7C15 ^ 64'(SEED) ^ path_hash($sformatf("%m"));
    powered = 0;
    warnings = 0;
    outside = '{0, 0, 0};
  end

  // CHOP FREQUENCY
  // Taken from the clock, so the chopper conductances follow the bench.
  always @(posedge ph1) begin
    previous_rise <= last_rise;
    last_rise <= $realtime;
  end

  // Conductance of a capacitor that a chopper flips twice a period, between
  // the two lines, less the charge that R_on leaves behind in a half period.
  function real flipped(input real capacitance, input real on_resistance);
    if (chop_frequency <= 0.0)
      return 0.0;
    return 2.0 * chop_frequency * capacitance
           * (1.0 - $exp(-1.0 / (2.0 * chop_frequency * on_resistance * capacitance)));
  endfunction

  // TIME STEP
  // Backward Euler on the half circuit. The filter output o and the OTA
  // current y are eliminated, which leaves two equations in s and a.
  real h, cm_in, gm, g_in, c_i, g_chop_in, g_chop_out, c_out_node;
  real k_o, c_o_term, pole_step, k_y, c_y;
  real a11, a12, a21, a22, b1, b2, determinant;

  always #(STEP_NS) begin
    h = STEP;
    powered = (vdd - vss) >= VDD_MIN;
    chop = (ph1 && !ph2) ? 1 : ((ph2 && !ph1) ? -1 : 0);
    chop_frequency = 0.0;
    if (previous_rise >= 0.0 && $realtime - last_rise < 2.0 * (last_rise - previous_rise))
      chop_frequency = 1e9 / (last_rise - previous_rise);

    input_half = 0.5 * (inp - inn);
    if (NOISE_DENSITY > 0.0)
      input_half += 0.5 * NOISE_DENSITY / $sqrt(2.0 * h) * gaussian();

    cm_in = 0.5 * (inp + inn);
    range_warning(0, vdd - vss > VDD_MAX + 1e-3, "supply above its range", vdd - vss);
    range_warning(1, powered && (cm_in < CM_LOW - 10e-3 || cm_in > CM_HIGH + 10e-3),
                  "input CM outside its range, held at the range's end", cm_in);
    gm = at_cm(cm_in, GM_LOW, GM_MID, GM_HIGH);
    g_in = at_cm(cm_in, G_IN_LOW, G_IN_MID, G_IN_HIGH);
    c_i = at_cm(cm_in, C_I_LOW, C_I_MID, C_I_HIGH);
    g_chop_in = flipped(c_i, R_ON_IN);
    g_chop_out = flipped(C_O, R_ON_OUT);

    if (!powered) begin
      s = 0.0;
      a = 0.0;
      o = 0.0;
      y = 0.0;
    end else begin
      // filter output: o = k_o a + c_o_term
      c_out_node = C_FILTER + C_LOAD;
      k_o = (1.0 / R_FILTER) / (1.0 / R_FILTER + c_out_node / h);
      c_o_term = (c_out_node / h) * o / (1.0 / R_FILTER + c_out_node / h);

      // OTA current with its pole, in the OTA's frame: y = k_y chop s + c_y
      pole_step = h * 2.0 * PI * GM_POLE;
      k_y = chop != 0 ? pole_step * gm / (1.0 + pole_step) : 0.0;
      c_y = chop != 0 ? (y + pole_step * gm * 0.5 * V_OS) / (1.0 + pole_step) : y;

      // sum node: Rin||Cin from the input, Rf||Cf from the other side's a,
      // the OTA input conductance and capacitance, and the input chopper
      a11 = -(1.0 / R_IN + C_IN / h + 1.0 / R_F + C_F / h + g_in + 2.0 * g_chop_in
              + (C_SUM + c_i) / h);
      a12 = -(1.0 / R_F + C_F / h);
      b1 = -(input_half / R_IN + (C_IN / h) * (input_half - input_half_last + s)
             + (C_F / h) * (a + s) + ((C_SUM + c_i) / h) * s);

      // amplifier node: the chopped OTA current, its output conductance, the
      // output chopper, Cc and the wiring, Rf||Cf and the filter
      a21 = k_y - 1.0 / R_F - C_F / h;
      a22 = -((chop != 0 ? G_O : 0.0) + 2.0 * g_chop_out + (C_AMP + C_O) / h
              + 1.0 / R_F + C_F / h + (1.0 - k_o) / R_FILTER);
      b2 = -(chop * c_y + ((C_AMP + C_O) / h) * a + (C_F / h) * (a + s) + c_o_term / R_FILTER);

      determinant = a11 * a22 - a12 * a21;
      s = (b1 * a22 - a12 * b2) / determinant;
      a = (a11 * b2 - b1 * a21) / determinant;
      o = k_o * a + c_o_term;
      y = k_y * chop * s + c_y;
      if (s != s || a != a || o != o || y != y)
        $fatal(1, "twiba: the model state is not a number at %t", $realtime);
    end
    input_half_last = input_half;
  end

  // OUTPUTS
  // Clipped at the output stage's swing, which the loop cannot leave.
  real outp_linear, outn_linear, swing_low, swing_high;

  always @(*) begin
    swing_low = vss + OUT_HEADROOM;
    swing_high = vdd - OUT_HEADROOM;
    outp_linear = vocm + CM_OUT_ERROR + o;
    outn_linear = vocm + CM_OUT_ERROR - o;
    outp = !powered ? vss : clipped(outp_linear, swing_low, swing_high);
    outn = !powered ? vss : clipped(outn_linear, swing_low, swing_high);
  end

  always @(outp or outn)
    range_warning(2, powered && (outp != outp_linear || outn != outn_linear),
                  "output clipped at its swing", outp_linear - outn_linear);

endmodule
