// Step timing without the end of EQ, a test input that the read timing parser must refuse.
`timescale 1ns / 1ps

module sequencer;

  // STEP TIMING, IN CLOCK CYCLES
  localparam int unsigned StepCycles  = 200;
  localparam int unsigned ReadStart   = 160;
  localparam int unsigned CompStart   = 177;
  localparam int unsigned SampleCycle = 179;
  localparam int unsigned ReadEnd     = 180;

endmodule
