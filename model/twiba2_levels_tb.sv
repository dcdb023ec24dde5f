// TWIBA release 2 model at three DC input levels, chopping, as the transistor agreement deck.
`timescale 1ns / 1ps

module twiba2_levels_tb;

  real vdd = `TWIBA_BENCH_VDD;
  real vcm = `TWIBA_BENCH_VCM;
  real zero = 0.0;
  real vocm = 0.9;
  real inp, inn, outp, outn, input_half;
  logic ph1, ph2, hold;

  twiba2 #(`TWIBA_PARAMETERS, .C_LOAD(2e-12), .NOISE_DENSITY(0.0)) dut (
    .vdd(vdd), .vss(zero), .inp(inp), .inn(inn), .vocm(vocm),
    .ph1(ph1), .ph2(ph2), .hold(hold), .outp(outp), .outn(outn)
  );

  twiba_chop_clock clock (.ph1(ph1), .ph2(ph2));

  // HOLD AND LEVELS
  // Hold falls at 100.1 us, mid-edge of the deck's ramp. No input until
  // 600 us, then +25 and -25 mV for 400 us each, with 2 us ramps, half on
  // each line.
  initial begin
    hold = 1;
    #100100 hold = 0;
  end

  function real level_at(input real time_us);
    if (time_us < 600.0) return 0.0;
    if (time_us < 602.0) return 12.5e-3 * (time_us - 600.0) / 2.0;
    if (time_us < 1000.0) return 12.5e-3;
    if (time_us < 1002.0) return 12.5e-3 - 25e-3 * (time_us - 1000.0) / 2.0;
    return -12.5e-3;
  endfunction

  // Set here, not in an always @(*) block, which would first run only when
  // input_half changed from zero.
  initial begin
    forever begin
      input_half = level_at($realtime / 1000.0);
      inp = vcm + input_half;
      inn = vcm - input_half;
      #10;
    end
  end

  // WINDOWS
  // The last four whole chop periods of each level, sampled every 20 ns. The
  // first one starts 300 us after hold falls, so the RRL has settled.
  initial begin
    real sum_in, sum_out;
    int count;
    #200000;
    for (int level = 0; level < 3; level++) begin
      #200000;
      sum_in = 0.0;
      sum_out = 0.0;
      count = 0;
      repeat (10000) begin
        #20;
        sum_in += inp - inn;
        sum_out += outp - outn;
        count++;
      end
      $display("level: %.9e %.9e", sum_in / count, sum_out / count);
    end
    $finish;
  end

endmodule
