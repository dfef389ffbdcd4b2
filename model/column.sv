// One column of 16 pixels and bump units, its replica and its comparator, as real numbers.
`timescale 1ns / 1ps

module column_model
  import column_params::*;
(
    input  logic [15:0] word,
    input  logic [15:0] en,
    input  logic [15:0] rst_row_n,
    input  logic        eq,
    input  logic        comp_clk,
    input  logic [1:0]  sel,          // threshold code: 90, 120, 150 or 180 mV
    input  real         rate [0:15],  // photocurrent over sense-node capacitance, V/ns
    input  real         left [0:15],  // follower outputs of the column to the left
    output real         out [0:15],   // follower outputs, to the column on the right
    output real         sense [0:15],
    output real         bitline_current,
    output real         replica_current,
    output logic        edge_bit
);

  real now = 0.0;
  real unit_current [0:15];

  // Sense nodes are evaluated at control events, which include the comparator clock.
  always @(word or en or rst_row_n or eq or comp_clk) now = $realtime;

  // PIXELS AND BUMP UNITS
  // Row 0 has no upper neighbour, so its U input is its own output.
  for (genvar row = 0; row < 16; row++) begin : rows
    pixel_model pixel (
        .rst_n(rst_row_n[row]), .word(word[row]), .now(now), .rate(rate[row]),
        .sense(sense[row]), .out(out[row]));
    bumpunit_model unit (
        .t(out[row]), .u(out[row == 0 ? 0 : row - 1]), .l(left[row]), .en(en[row]),
        .current(unit_current[row]));
  end

  // BITLINE
  assign bitline_current = unit_current[0] + unit_current[1] + unit_current[2] + unit_current[3]
                         + unit_current[4] + unit_current[5] + unit_current[6] + unit_current[7]
                         + unit_current[8] + unit_current[9] + unit_current[10] + unit_current[11]
                         + unit_current[12] + unit_current[13] + unit_current[14] + unit_current[15];

  // REPLICA AND COMPARATOR
  replica_model replica (.sel(sel), .current(replica_current));
  comparator_model comparator (
      .bitline_current(bitline_current), .replica_current(replica_current),
      .eq(eq), .clk(comp_clk), .edge_bit(edge_bit));

endmodule
