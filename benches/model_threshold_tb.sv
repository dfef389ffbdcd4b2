// Threshold of the column model for each sign of T-U and T-L, found by bisection of clocked reads.
`timescale 1ns / 1ps

module model_threshold_tb;

  // READ TIMING, IN CYCLES OF THE STEP, FROM THE SEQUENCER
  parameter int ReadStart = 160;
  parameter int EqEnd     = 164;
  parameter int CompStart = 177;
  parameter int ReadEnd   = 180;
  parameter int Target    = 8;
  parameter int Code      = 1;       // threshold code
  localparam real Cycle   = 100.0;

  logic [15:0] word = '0;
  logic [15:0] en = '0;
  logic [15:0] rst_row_n = '0;
  logic        eq = 1'b1;
  logic        comp_clk = 1'b0;
  logic [1:0]  sel = 2'(Code);
  real rate_a [0:15];
  real rate_b [0:15];
  real out_a [0:15];
  real out_b [0:15];
  real sense_a [0:15];
  real sense_b [0:15];
  real bitline_a, replica_a, bitline_b, replica_b;
  logic edge_a, edge_b;

  // LEFT-EDGE COLUMN AND TARGET COLUMN
  column_model column_a (
      .word(word), .en(en), .rst_row_n(rst_row_n), .eq(eq), .comp_clk(comp_clk), .sel(sel),
      .rate(rate_a), .left(out_a), .out(out_a), .sense(sense_a),
      .bitline_current(bitline_a), .replica_current(replica_a), .edge_bit(edge_a));
  column_model column_b (
      .word(word), .en(en), .rst_row_n(rst_row_n), .eq(eq), .comp_clk(comp_clk), .sel(sel),
      .rate(rate_b), .left(out_a), .out(out_b), .sense(sense_b),
      .bitline_current(bitline_b), .replica_current(replica_b), .edge_bit(edge_b));

  // ONE READ
  // T, U and L sit below the reset level by their multiples of the difference at the clock.
  task automatic read(input real difference, input int t_steps, input int u_steps, input int l_steps,
                      output logic bit_out);
    real integration;
    integration = CompStart * Cycle;
    for (int row = 0; row < 16; row++) begin
      rate_a[row] = 0.0;
      rate_b[row] = 0.0;
    end
    rate_b[Target]     = t_steps * difference / integration;
    rate_b[Target - 1] = u_steps * difference / integration;
    rate_a[Target]     = l_steps * difference / integration;

    // WORD rises a step ahead of the read, while both rows are still in reset, as the sequencer does
    rst_row_n = '0;
    word[Target] = 1'b1;
    word[Target - 1] = 1'b1;
    #(10 * Cycle);
    rst_row_n[Target] = 1'b1;
    rst_row_n[Target - 1] = 1'b1;
    #(ReadStart * Cycle);
    en[Target] = 1'b1;
    #((EqEnd - ReadStart) * Cycle);
    eq = 1'b0;
    #((CompStart - EqEnd) * Cycle);
    comp_clk = 1'b1;
    #((ReadEnd - CompStart) * Cycle);
    bit_out = edge_b;
    comp_clk = 1'b0;
    word = '0;
    en = '0;
    eq = 1'b1;
    rst_row_n = '0;
  endtask

  // BISECTION
  // The edge side lies above the threshold; 20 halvings of 300 mV leave 0.3 uV.
  task automatic threshold(input string sign, input int t_steps, input int u_steps, input int l_steps);
    real low, high, middle;
    logic bit_low, bit_high, bit_middle;
    low = 0.0;
    high = 0.3;
    read(low, t_steps, u_steps, l_steps, bit_low);
    read(high, t_steps, u_steps, l_steps, bit_high);
    if (bit_low !== 1'b0 || bit_high !== 1'b1) begin
      $display("error: %s reads %b at 0 mV and %b at 300 mV, no threshold between", sign, bit_low, bit_high);
      return;
    end
    repeat (20) begin
      middle = (low + high) / 2.0;
      read(middle, t_steps, u_steps, l_steps, bit_middle);
      if (bit_middle === 1'b1) high = middle;
      else if (bit_middle === 1'b0) low = middle;
      else begin
        $display("error: %s reads %b at %.3f mV", sign, bit_middle, middle * 1e3);
        return;
      end
    end
    $display("model_%s_mv = %.3f", sign, (low + high) / 2.0 * 1e3);
  endtask

  initial begin
    threshold("pp", 0, 1, 1);
    threshold("mm", 1, 0, 0);
    threshold("pm", 1, 2, 0);
    threshold("mp", 1, 0, 2);
    $finish;
  end

endmodule
