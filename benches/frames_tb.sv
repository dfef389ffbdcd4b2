// Frames of sense-node scenes read through 16 column models by 16 copies of the row sequencer.
`timescale 1ns / 1ps

module frames_tb;

  parameter int    CompStart = 177;     // cycle of the comparator clock within a step
  parameter string Scenes    = "scenes.txt";
  localparam real  Cycle     = 100.0;
  localparam int   Steps     = 200 * 16;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [15:0] word [0:15];
  logic [15:0] en [0:15];
  logic [15:0] rst_row_n [0:15];
  logic eq [0:15];
  logic comp_clk [0:15];
  logic edge_bit [0:15];
  logic [15:1] edge_bits [0:15];

  real scene [0:255];                   // sense-node drops, row by row
  event load;

  always #(Cycle / 2) clk = ~clk;

  // COLUMNS
  // Column 0 is at the array's left edge, so its L is its own T. Every column has its own
  // sequencer, so that each keeps its own edge bits; the first one drives the rows.
  for (genvar column = 0; column < 16; column++) begin : columns
    real rate [0:15];
    real out [0:15];
    real sense [0:15];
    real bitline;
    real replica;

    always @(load)
      for (int row = 0; row < 16; row++) rate[row] = scene[16 * row + column] / (CompStart * Cycle);

    sequencer rows (
        .clk(clk), .rst_n(rst_n), .word(word[column]), .en(en[column]),
        .rst_row_n(rst_row_n[column]), .eq(eq[column]), .comp_clk(comp_clk[column]),
        .\edge (edge_bit[column]), .edge_bits(edge_bits[column]), .code(2'd1), .pd(1'b0), .sel(), .col_pd());
    if (column == 0) begin : edge_column
      column_model model (
          .word(word[0]), .en(en[0]), .rst_row_n(rst_row_n[0]), .eq(eq[0]), .comp_clk(comp_clk[0]), .sel(2'd1),
          .rate(rate), .left(out), .out(out), .sense(sense), .bitline_current(bitline),
          .replica_current(replica), .edge_bit(edge_bit[column]));
    end else begin : inner_column
      column_model model (
          .word(word[0]), .en(en[0]), .rst_row_n(rst_row_n[0]), .eq(eq[0]), .comp_clk(comp_clk[0]), .sel(2'd1),
          .rate(rate), .left(columns[column - 1].out), .out(out), .sense(sense), .bitline_current(bitline),
          .replica_current(replica), .edge_bit(edge_bit[column]));
    end
  end

  // SCENES
  // Each frame is 256 sense-node drops at the comparator clock, row by row, in volts.
  int file;
  int frames;
  real drop;

  initial begin
    file = $fopen(Scenes, "r");
    if (file == 0) begin
      $display("error: no scene file %s", Scenes);
      $finish;
    end
    if ($fscanf(file, "%d", frames) != 1) begin
      $display("error: %s does not start with a frame count", Scenes);
      $finish;
    end

    for (int frame = 0; frame < frames; frame++) begin
      for (int row = 0; row < 16; row++)
        for (int column = 0; column < 16; column++) begin
          if ($fscanf(file, "%f", drop) != 1) begin
            $display("error: %s ends inside frame %0d", Scenes, frame);
            $finish;
          end
          scene[16 * row + column] = drop;
        end
      -> load;

      // Rows read in the last step are back in reset when the next frame starts.
      if (frame == 0) begin
        #(3 * Cycle + 10.0);
        rst_n = 1'b1;
      end
      #(Steps * Cycle);

      for (int column = 0; column < 16; column++)
        $display("frame %0d column %0d bits %b", frame, column, edge_bits[column]);
    end
    $display("frames done %0d", frames);
    $finish;
  end

endmodule
