// Reset test of the row sequencer, which reports every output bit found unknown.
`timescale 1ns / 1ps

module reset_tb;

  localparam real Period     = 100.0;                   // ns
  localparam real Release    = 480.0;                   // 30 ns after the fifth rising edge
  localparam real ClockStart = 600.0;                   // the stopped clock starts after the release
  localparam real Wake       = Release + 50 * Period;   // pd falls in the runs that start powered down
  localparam real End        = Wake + 470 * Period;     // wake wait of 250 cycles and more than a step
  localparam real Scan       = 10.0;
  localparam int  Runs       = 4;
  localparam int  Outputs    = 68;

  // STIMULUS
  // Even runs are clocked through their reset. Odd runs have their clock held low until after the
  // release, so only the asynchronous reset can set their outputs. Runs 2 and 3 have pd high
  // through the reset until well after the release.
  logic            rst_n;
  logic            edge_in = 1'b0;
  logic [Runs-1:0] clk = '0;
  logic [Runs-1:0] pd = 4'b1100;

  initial begin
    rst_n = 1'b0;
    #(Release) rst_n = 1'b1;
  end

  initial #(Wake) pd = '0;

  always #(Period / 2) begin
    clk[0] = ~clk[0];
    clk[2] = ~clk[2];
  end

  initial begin
    #(ClockStart);
    forever #(Period / 2) begin
      clk[1] = ~clk[1];
      clk[3] = ~clk[3];
    end
  end

  always #700 edge_in = ~edge_in;  // known throughout, moves midway between rising edges

  // SEQUENCERS
  wire [Outputs-1:0] outputs [0:Runs-1];

  for (genvar run = 0; run < Runs; run++) begin : runs
    logic [15:0] word;
    logic [15:0] en;
    logic [15:0] rst_row_n;
    logic        eq;
    logic        comp_clk;
    logic [15:1] edge_bits;
    logic [1:0]  sel;
    logic        col_pd;

    sequencer dut (
        .clk(clk[run]), .rst_n(rst_n), .word(word), .en(en), .rst_row_n(rst_row_n), .eq(eq),
        .comp_clk(comp_clk), .\edge (edge_in), .edge_bits(edge_bits), .code(2'b10),
        .pd(pd[run]), .sel(sel), .col_pd(col_pd));

    assign outputs[run] = {col_pd, sel, edge_bits, comp_clk, eq, rst_row_n, en, word};
  end

  // SCAN
  int               unknowns = 0;
  bit [Outputs-1:0] reported [0:Runs-1];  // each bit of each run is counted once

  function automatic string bit_name(input int index);
    if (index < 16) return $sformatf("word[%0d]", index);
    if (index < 32) return $sformatf("en[%0d]", index - 16);
    if (index < 48) return $sformatf("rst_row_n[%0d]", index - 32);
    if (index == 48) return "eq";
    if (index == 49) return "comp_clk";
    if (index < 65) return $sformatf("edge_bits[%0d]", index - 49);
    if (index < 67) return $sformatf("sel[%0d]", index - 65);
    return "col_pd";
  endfunction

  task automatic scan(input int run);
    logic [Outputs-1:0] value;
    string              name;
    string              phase;

    value = outputs[run];
    name  = (run % 2) ? "clock stopped in reset" : "clock running";
    if (run >= 2) name = {name, ", pd high at reset"};
    phase = (rst_n === 1'b1) ? "after the release" : "in reset";
    for (int index = 0; index < Outputs; index++)
      if ($isunknown(value[index]) && !reported[run][index]) begin
        reported[run][index] = 1'b1;
        unknowns++;
        $display("UNKNOWN %0.1f ns, %s, %s: %s = %b", $realtime, name, phase, bit_name(index), value[index]);
      end
  endtask

  // The first scan is 1 ns after the reset is asserted at time 0.
  initial begin
    #1;
    while ($realtime < End) begin
      for (int run = 0; run < Runs; run++) scan(run);
      #(Scan);
    end
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
