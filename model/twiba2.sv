// Real-number model of TWIBA release 2, the two-stage amplifier with its ripple-reduction loop.
`timescale 1ns / 1ps

module twiba2 #(
  // stage 1 at three input common modes (V), from the block runs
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
  parameter real GM_POLE = 0.0,        // Hz, where Gm is 3 dB down
  parameter real G_O = 0.0,            // S, stage 1 output conductance a side, RRL outputs included
  parameter real C_O = 0.0,            // F, stage 1 output capacitance a side, RRL outputs included
  parameter real V_OS = 0.0,           // V, stage 1 input offset, differential
  parameter real R_ON_IN = 0.0,        // Ohm, input chopper switch
  parameter real R_ON_OUT = 0.0,       // Ohm, output chopper switch

  // driver, a side
  parameter real GM2 = 0.0,            // S, inverting
  parameter real G_O2 = 0.0,           // S, output conductance
  parameter real C_D = 0.0,            // F, input capacitance besides the Miller branch
  parameter real C_M = 0.0,            // F, Miller capacitor
  parameter real R_Z = 0.0,            // Ohm, its nulling resistor
  parameter real V_OS2 = 0.0,          // V, driver input offset, differential

  // feedback network, a side
  parameter real R_IN = 0.0,
  parameter real C_IN = 0.0,           // across R_IN
  parameter real R_F = 0.0,
  parameter real C_F = 0.0,            // across R_F
  parameter real C_SUM = 0.0,          // sump/sumn to ground
  parameter real C_AMP = 0.0,          // ampp/ampn to ground: driver output, Rf's end, CMFB and RRL sense

  // ripple filter and load, a side
  parameter real R_FILTER = 0.0,
  parameter real C_FILTER = 0.0,       // differential capacitance of outp/outn, referred to a side
  parameter real C_LOAD = 0.0,         // ADC input a side

  // ripple-reduction loop
  parameter real RRL_GAIN = 0.0,       // S, injected current a side per volt of demodulated ampp step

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
  input logic hold,
  output real outp,
  output real outn
);

  localparam string MODEL_NAME = "twiba2";
  localparam real PI = 3.141592653589793;
  localparam real STEP_NS = STEP * 1e9;
`include "twiba_common.svh"

  // NODES
  // Half-circuit voltages, each half of the differential one. The OTA input
  // and stage 1's output are in stage 1's frame, every other node in the
  // frame of the network and the driver. GROUND takes the stamps to ground.
  localparam int SUM = 0, OTA_IN = 1, STAGE = 2, DRIVER_IN = 3, MILLER = 4, AMP = 5, OUT = 6;
  localparam int NODES = 7, GROUND = 7, RIGHT = 8;

  real node [0:GROUND];
  real previous [0:GROUND];
  real matrix [0:GROUND][0:RIGHT];     // column RIGHT is the right-hand side
  real out_half;                       // node[OUT], for the output process
  real y;                              // stage 1 current through its pole
  real injection;                      // RRL current into stage 1's output, a side
  real input_half, input_half_last, h;
  int chop;
  bit powered;

  // PARAMETER CHECK
  initial begin
    if (!(CM_LOW < CM_MID && CM_MID < CM_HIGH))
      $fatal(1, "twiba2: common modes %g, %g, %g are not in order", CM_LOW, CM_MID, CM_HIGH);
    if (!(GM_LOW > 0 && GM_MID > 0 && GM_HIGH > 0 && GM_POLE > 0 && G_O > 0 && C_O > 0
          && C_I_LOW > 0 && C_I_MID > 0 && C_I_HIGH > 0
          && G_IN_LOW >= 0 && G_IN_MID >= 0 && G_IN_HIGH >= 0 && R_ON_IN > 0 && R_ON_OUT > 0
          && GM2 > 0 && G_O2 > 0 && C_D > 0 && C_M > 0 && R_Z > 0
          && R_IN > 0 && C_IN > 0 && R_F > 0 && C_F > 0 && C_SUM >= 0 && C_AMP > 0
          && R_FILTER > 0 && C_FILTER > 0 && C_LOAD >= 0 && NOISE_DENSITY >= 0 && STEP > 0))
      $fatal(1, "twiba2: a block parameter is missing or not positive");
    if (RRL_GAIN > 0)
      $fatal(1, "twiba2: RRL_GAIN is %g; the loop nulls the offset only with a negative gain",
             RRL_GAIN);
    clear_state();
    input_half_last = 0.0;
    random_state = 64'h9E3779B97F4A7C15 ^ 64'(SEED) ^ path_hash($sformatf("%m"));
    powered = 0;
    warnings = 0;
    outside = '{0, 0, 0};
  end

  task automatic clear_state();
    for (int k = 0; k <= GROUND; k++) begin
      node[k] = 0.0;
      previous[k] = 0.0;
    end
    out_half = 0.0;
    y = 0.0;
    injection = 0.0;
  endtask

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // STAMPS
  // Each row sums the currents that leave its node, and column RIGHT holds
  // the currents driven into it.
  task automatic admittance(input int from, input int to, input real g);
    matrix[from][from] += g;
    matrix[from][to] -= g;
    matrix[to][to] += g;
    matrix[to][from] -= g;
  endtask

  // between a node and the other half's copy of a node, whose voltage is -v
  task automatic cross_admittance(input int from, input int to, input real g);
    matrix[from][from] += g;
    matrix[from][to] += g;
    matrix[to][to] += g;
    matrix[to][from] += g;
  endtask

  task automatic source(input int at, input real current);
    matrix[at][RIGHT] += current;
  endtask

  // backward Euler: C/h in parallel with the charge of the last step
  task automatic capacitor(input int from, input int to, input real c);
    admittance(from, to, c / h);
    source(from, c / h * (previous[from] - previous[to]));
    source(to, -c / h * (previous[from] - previous[to]));
  endtask

  task automatic cross_capacitor(input int from, input int to, input real c);
    cross_admittance(from, to, c / h);
    source(from, c / h * (previous[from] + previous[to]));
    source(to, c / h * (previous[from] + previous[to]));
  endtask

  // A chopper switch: straight when sign is 1, crossed when -1, open when 0.
  task automatic switch_pair(input int from, input int to, input real on_resistance,
                             input int sign);
    if (sign != 0) begin
      matrix[from][from] += 1.0 / on_resistance;
      matrix[from][to] -= sign / on_resistance;
      matrix[to][to] += 1.0 / on_resistance;
      matrix[to][from] -= sign / on_resistance;
    end
  endtask

  // current gm v(control) into a node
  task automatic transconductance(input int at, input int control, input real gm);
    matrix[at][control] -= gm;
  endtask

  // Gaussian elimination with partial pivoting
  task automatic solve_nodes();
    int best;
    real factor, swap;
    for (int column = 0; column < NODES; column++) begin
      best = column;
      for (int row = column + 1; row < NODES; row++)
        if (magnitude(matrix[row][column]) > magnitude(matrix[best][column]))
          best = row;
      for (int k = 0; k <= RIGHT; k++) begin
        swap = matrix[column][k];
        matrix[column][k] = matrix[best][k];
        matrix[best][k] = swap;
      end
      for (int row = column + 1; row < NODES; row++) begin
        factor = matrix[row][column] / matrix[column][column];
        for (int k = column; k <= RIGHT; k++)
          matrix[row][k] -= factor * matrix[column][k];
      end
    end
    for (int row = NODES - 1; row >= 0; row--) begin
      node[row] = matrix[row][RIGHT];
      for (int k = row + 1; k < NODES; k++)
        node[row] -= matrix[row][k] * node[k];
      node[row] /= matrix[row][row];
    end
    node[GROUND] = 0.0;
  endtask

  // TIME STEP
  real cm_in, gm, g_in, c_i, pole_step, k_y, c_y;

  always #(STEP_NS) begin
    h = STEP;
    powered = (vdd - vss) >= VDD_MIN;
    chop = (ph1 && !ph2) ? 1 : ((ph2 && !ph1) ? -1 : 0);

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

    if (!powered)
      clear_state();
    else begin
      for (int row = 0; row <= GROUND; row++)
        for (int k = 0; k <= RIGHT; k++)
          matrix[row][k] = 0.0;

      // network: Rin||Cin from the input, Rf||Cf from the other side's ampp
      admittance(SUM, GROUND, 1.0 / R_IN + C_IN / h);
      source(SUM, input_half / R_IN + C_IN / h * (input_half - input_half_last + previous[SUM]));
      cross_admittance(SUM, AMP, 1.0 / R_F);
      cross_capacitor(SUM, AMP, C_F);
      capacitor(SUM, GROUND, C_SUM);

      // input chopper and stage 1's input
      switch_pair(SUM, OTA_IN, R_ON_IN, chop);
      admittance(OTA_IN, GROUND, g_in);
      capacitor(OTA_IN, GROUND, c_i);

      // stage 1: Gm through its pole, with its offset, and the RRL current
      pole_step = h * 2.0 * PI * GM_POLE;
      k_y = pole_step * gm / (1.0 + pole_step);
      c_y = (y + pole_step * gm * 0.5 * V_OS) / (1.0 + pole_step);
      transconductance(STAGE, OTA_IN, k_y);
      source(STAGE, c_y + injection);
      admittance(STAGE, GROUND, G_O);
      capacitor(STAGE, GROUND, C_O);

      // output chopper, crossed in ph1 because the driver inverts
      switch_pair(STAGE, DRIVER_IN, R_ON_OUT, -chop);

      // driver: inverting Gm, Miller capacitor behind its nulling resistor
      capacitor(DRIVER_IN, GROUND, C_D);
      admittance(DRIVER_IN, MILLER, 1.0 / R_Z);
      capacitor(MILLER, AMP, C_M);
      transconductance(AMP, DRIVER_IN, -GM2);
      source(AMP, -GM2 * 0.5 * V_OS2);
      admittance(AMP, GROUND, G_O2);
      capacitor(AMP, GROUND, C_AMP);

      // ripple filter and ADC load
      admittance(AMP, OUT, 1.0 / R_FILTER);
      capacitor(OUT, GROUND, C_FILTER + C_LOAD);

      solve_nodes();
      for (int k = 0; k < NODES; k++)
        if (node[k] != node[k])
          $fatal(1, "twiba2: the model state is not a number at %t", $realtime);
      y = k_y * node[OTA_IN] + c_y;

      // RRL: the sense current C_s d(ampp)/dt is demodulated by the chop sign
      // and integrated on C_int, whose voltage sets the injection through G_j.
      // So the injection steps by RRL_GAIN = G_j C_s / C_int times each
      // demodulated step of ampp. Hold resets the integrator.
      if (hold)
        injection = 0.0;
      else
        injection += RRL_GAIN * chop * (node[AMP] - previous[AMP]);

      for (int k = 0; k < NODES; k++)
        previous[k] = node[k];
      out_half = node[OUT];
    end
    input_half_last = input_half;
  end

  // OUTPUTS
  real outp_linear, outn_linear;

  always @(*) begin
    outp_linear = vocm + CM_OUT_ERROR + out_half;
    outn_linear = vocm + CM_OUT_ERROR - out_half;
    outp = !powered ? vss : clipped(outp_linear, vss + OUT_HEADROOM, vdd - OUT_HEADROOM);
    outn = !powered ? vss : clipped(outn_linear, vss + OUT_HEADROOM, vdd - OUT_HEADROOM);
  end

  always @(outp or outn)
    range_warning(2, powered && (outp != outp_linear || outn != outn_linear),
                  "output clipped at its swing", outp_linear - outn_linear);

endmodule
