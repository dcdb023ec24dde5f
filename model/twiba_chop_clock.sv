// Two-phase 20 kHz chop clock with the fixture's edges at their midpoints.
`timescale 1ns / 1ps

module twiba_chop_clock (
  output logic ph1,
  output logic ph2
);

  // ph1 falls at 24.91 us, ph2 is high from 25.11 to 49.91 us, and ph1 rises
  // again at 50.09 us, so ph1 is 0.22 us the longer phase. The four waits of
  // the loop add up to exactly one 50 us period.
  initial begin
    ph1 = 1;
    ph2 = 0;
    #24910 ph1 = 0;
    forever begin
      #200 ph2 = 1;
      #24800 ph2 = 0;
      #180 ph1 = 1;
      #24820 ph1 = 0;
    end
  end

endmodule
