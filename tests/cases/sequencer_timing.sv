// Step timing of the row sequencer, a test input of the read timing parser.
`timescale 1ns / 1ps

module sequencer;

  // STEP TIMING, IN CLOCK CYCLES
  localparam int unsigned StepCycles  = 200;
  localparam int unsigned ReadStart   = 150;
  localparam int unsigned EqEnd       = 155;   // EQ held across the unit's turn-on
  localparam int unsigned CompStart   = 168;
  localparam int unsigned SampleCycle = 171;
  localparam int unsigned ReadEnd     = 172;

endmodule
