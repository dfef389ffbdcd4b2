// Step timing without the end of EQ, a test input that the read timing parser must refuse.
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
  localparam int unsigned ReadStart   = 160;
  localparam int unsigned CompStart   = 177;
  localparam int unsigned SampleCycle = 179;
  localparam int unsigned ReadEnd     = 180;

endmodule
