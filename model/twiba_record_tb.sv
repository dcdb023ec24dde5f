// Long chopped records of the TWIBA model: quiet, with noise, and with a DC input.
`timescale 1ns / 1ps

module twiba_record_tb;

`ifndef TWIBA_RECORD_MS
  `define TWIBA_RECORD_MS 100
`endif

  localparam real INPUT = 20e-3;        // V, differential, on the loaded copy

  real vdd = `TWIBA_BENCH_VDD;
  real vcm = `TWIBA_BENCH_VCM;
  real zero = 0.0;
  real vocm = 0.9;
  real inp_quiet, inn_quiet, inp_loaded, inn_loaded;
  real quiet_p, quiet_n, noisy_p, noisy_n, loaded_p, loaded_n;
  logic ph1, ph2;

  // AMPLIFIERS
  // The same parameters three times. Only the noisy copy draws noise, so the
  // quiet one's output can be subtracted from it sample by sample.
  twiba #(`TWIBA_PARAMETERS, .C_LOAD(2e-12), .NOISE_DENSITY(0.0)) quiet (
    .vdd(vdd), .vss(zero), .inp(inp_quiet), .inn(inn_quiet), .vocm(vocm),
    .ph1(ph1), .ph2(ph2), .outp(quiet_p), .outn(quiet_n)
  );
  twiba #(`TWIBA_PARAMETERS, .C_LOAD(2e-12), .NOISE_DENSITY(`TWIBA_NOISE_DENSITY), .SEED(7)) noisy (
    .vdd(vdd), .vss(zero), .inp(inp_quiet), .inn(inn_quiet), .vocm(vocm),
    .ph1(ph1), .ph2(ph2), .outp(noisy_p), .outn(noisy_n)
  );
  twiba #(`TWIBA_PARAMETERS, .C_LOAD(2e-12), .NOISE_DENSITY(0.0)) loaded (
    .vdd(vdd), .vss(zero), .inp(inp_loaded), .inn(inn_loaded), .vocm(vocm),
    .ph1(ph1), .ph2(ph2), .outp(loaded_p), .outn(loaded_n)
  );

  initial begin
    inp_quiet = vcm;
    inn_quiet = vcm;
    inp_loaded = vcm + 0.5 * INPUT;
    inn_loaded = vcm - 0.5 * INPUT;
  end

  twiba_chop_clock clock (.ph1(ph1), .ph2(ph2));

  // RECORD
  // Means over each microsecond of outp - outn of the three copies.
  integer file;
  initial begin
    real sum_quiet, sum_noisy, sum_loaded;
    file = $fopen("record.txt", "w");
    if (file == 0)
      $fatal(1, "twiba_record_tb: cannot write record.txt");
    $fdisplay(file, "input: %.6e", INPUT);
    for (int microsecond = 0; microsecond < `TWIBA_RECORD_MS * 1000; microsecond++) begin
      sum_quiet = 0.0;
      sum_noisy = 0.0;
      sum_loaded = 0.0;
      repeat (50) begin
        #20;
        sum_quiet += quiet_p - quiet_n;
        sum_noisy += noisy_p - noisy_n;
        sum_loaded += loaded_p - loaded_n;
      end
      $fdisplay(file, "%0d %.9e %.9e %.9e", microsecond + 1, sum_quiet / 50, sum_noisy / 50,
                sum_loaded / 50);
    end
    $fclose(file);
    $finish;
  end

endmodule
