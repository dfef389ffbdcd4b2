// Step timing of the row sequencer, a test input of the read timing parser.
`timescale 1ns / 1ps

module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    output logic [15:0] word,
    output logic [15:0] en,
    output logic [15:0] rst_row_n,
    output logic        eq,
    output logic        comp_clk,
    // edge is a reserved word, so the port is an escaped identifier
    input  logic        \edge ,
    output logic [15:1] edge_bits
);

  // STEP TIMING, IN CLOCK CYCLES
  localparam int unsigned StepCycles  = 200;
  localparam int unsigned ReadStart   = 150;
  localparam int unsigned EqEnd       = 155;   // EQ held across the unit's turn-on
  localparam int unsigned CompStart   = 168;
  localparam int unsigned SampleCycle = 171;
  localparam int unsigned ReadEnd     = 172;

endmodule
