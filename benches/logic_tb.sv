// Self-checking testbench of the row sequencer around two column models.
`timescale 1ns / 1ps

module logic_tb;
  import column_params::Vdd;

  // READ TIMING, IN CYCLES OF A STEP
  // Written out here rather than taken from the RTL, so that a slip there shows.
  localparam real Period     = 100.0;  // ns
  localparam int  Rows       = 16;
  localparam int  StepLength = 200;
  localparam int  EnOn       = 160;    // EN on row k
  localparam int  EqOff      = 164;
  localparam int  ClockOn    = 177;
  localparam int  SampleEdge = 179;    // the rising edge that starts this cycle takes the bit
  localparam int  ResetAgain = 180;    // read over, rows k and k-1 back in reset, WORD moves on a row
  localparam int  TurnOn     = 4;      // cycles of EN before EQ may drop
  localparam int  Frames     = 3;
  localparam real Decision   = ClockOn * Period;  // ns from the release to the comparator clock
  localparam real DropTolerance = 0.1;  // mV

  logic        clk = 1'b0;
  logic        rst_n;
  logic [15:0] word;
  logic [15:0] en;
  logic [15:0] rst_row_n;
  logic        eq;
  logic        comp_clk;
  logic [15:1] edge_bits;

  real  rate_a [0:15];
  real  rate_b [0:15];
  real  out_a [0:15];
  real  out_b [0:15];
  real  sense_a [0:15];
  real  sense_b [0:15];
  real  bitline_a, replica_a, bitline_b, replica_b;
  logic edge_a, edge_b;

  // SEQUENCER AND COLUMNS
  sequencer dut (
      .clk(clk), .rst_n(rst_n), .word(word), .en(en), .rst_row_n(rst_row_n), .eq(eq),
      .comp_clk(comp_clk), .\edge (edge_b), .edge_bits(edge_bits));

  // Column A is at the left edge of the array, so its L is its own T.
  column_model column_a (
      .word(word), .en(en), .rst_row_n(rst_row_n), .eq(eq), .comp_clk(comp_clk),
      .rate(rate_a), .left(out_a), .out(out_a), .sense(sense_a),
      .bitline_current(bitline_a), .replica_current(replica_a), .edge_bit(edge_a));
  column_model column_b (
      .word(word), .en(en), .rst_row_n(rst_row_n), .eq(eq), .comp_clk(comp_clk),
      .rate(rate_b), .left(out_a), .out(out_b), .sense(sense_b),
      .bitline_current(bitline_b), .replica_current(replica_b), .edge_bit(edge_b));

  // STEP PATTERN
  // Sense-node drops below the reset level at the decision, in mV, of the left column A and the
  // target column B. T is B[r], U is B[r-1] and L is A[r]. Every difference is 50 mV or less, or
  // 190 mV or more, so each stays 40 mV clear of the 90 to 150 mV band.
  real  drop_a [0:15];
  real  drop_b [0:15];
  logic steps_bit [1:15];

  task automatic pattern_row(input int r, input real a, input real b, input logic expected);
    drop_a[r] = a;
    drop_b[r] = b;
    if (r > 0) steps_bit[r] = expected;
  endtask

  initial begin
    //          row    A    B  edge
    pattern_row(0,     0, 200, 1'bx);  // not judged, U of row 1
    pattern_row(1,     0,   0, 1'b0);  // T and L at the reset level, U 200 mV brighter
    pattern_row(2,     0,   0, 1'b0);  // flat, dark
    pattern_row(3,   380, 190, 1'b1);  // corner, T brighter than U and darker than L
    pattern_row(4,   190, 190, 1'b0);  // flat, mid level
    pattern_row(5,   190,   0, 1'b1);  // corner, T darker than both
    pattern_row(6,     0, 190, 1'b1);  // corner, T brighter than both
    pattern_row(7,   380, 380, 1'b0);  // vertical step only, T brighter
    pattern_row(8,     0, 190, 1'b1);  // corner, T darker than U and brighter than L
    pattern_row(9,     0, 190, 1'b0);  // horizontal step only, T brighter
    pattern_row(10,  380, 190, 1'b0);  // horizontal step only, T darker
    pattern_row(11,    0,   0, 1'b0);  // vertical step only, T darker
    pattern_row(12,  100,  50, 1'b0);  // 50 mV both ways, T brighter than U and darker than L
    pattern_row(13,   50, 100, 1'b0);  // 50 mV both ways, T brighter than both
    pattern_row(14,  100,  50, 1'b0);  // 50 mV both ways, T darker than both
    pattern_row(15,   50, 240, 1'b1);  // corner, T brighter than both
    load_frame(0);
  end

  // FRAMES
  // Odd frames copy column B into column A, so L equals T and no row is an edge. Every edge bit
  // of the step pattern then changes from one frame to the next, and a sample taken on the wrong
  // edge shows in edge_bits even though the comparator holds its decision.
  function automatic string pattern_name(input int frame);
    return (frame % 2) ? "steps with L = T" : "steps";
  endfunction

  function automatic logic expected_bit(input int frame, input int r);
    return (frame % 2) ? 1'b0 : steps_bit[r];
  endfunction

  function automatic real frame_drop_a(input int frame, input int r);
    return (frame % 2) ? drop_b[r] : drop_a[r];
  endfunction

  task automatic load_frame(input int frame);
    for (int r = 0; r < Rows; r++) begin
      rate_a[r] = frame_drop_a(frame, r) * 1e-3 / Decision;
      rate_b[r] = drop_b[r] * 1e-3 / Decision;
    end
  endtask

  // CLOCK AND RESET
  always #(Period / 2) clk = ~clk;  // rising edges at 50, 150, 250 ns and on

  initial begin
    rst_n = 1'b0;
    #880 rst_n = 1'b1;  // 30 ns after a rising edge
  end

  // MONITOR STATE
  int          failures = 0;
  int          edges = 0;           // rising edges since the release
  real         last_edge = 0.0;
  int          frame = -1;
  int          step = -1;
  int          cycle = -1;
  logic [15:1] bits_expected;       // edge_bits as the bench has followed them
  int          en_cycles = 0;       // strobes in a row with EN on

  task automatic fail(input string what);
    failures++;
    if (frame < 0) $display("FAIL %0.1f ns, before step 0: %s", $realtime, what);
    else $display("FAIL %0.1f ns, frame %0d step %0d cycle %0d: %s", $realtime, frame, step, cycle, what);
  endtask

  task automatic expect_rows(input string name, input logic [15:0] got, input logic [15:0] wanted);
    if (got !== wanted) fail($sformatf("%s = %h, expected %h", name, got, wanted));
  endtask

  task automatic expect_bit(input string name, input logic got, input logic wanted);
    if (got !== wanted) fail($sformatf("%s = %b, expected %b", name, got, wanted));
  endtask

  task automatic check_drop(input string where, input real sense, input real drop);
    real measured;
    measured = (Vdd - sense) * 1e3;
    if (measured > drop + DropTolerance || measured < drop - DropTolerance)
      fail($sformatf("%s dropped %0.2f mV at the decision, expected %0.2f mV", where, measured, drop));
  endtask

  always @(posedge clk) begin
    last_edge = $realtime;
    if (rst_n === 1'b1) edges++;
  end

  // REGISTERED OUTPUTS
  // Every output comes from a flop, so after the release it may only move on a rising edge.
  always @(word or en or rst_row_n or eq or comp_clk or edge_bits)
    if (rst_n === 1'b1 && $realtime != last_edge)
      fail($sformatf("outputs changed between clock edges (word %h, en %h, rst_row_n %h, eq %b, comp_clk %b)",
                     word, en, rst_row_n, eq, comp_clk));

  // CYCLE CHECKS
  // Outputs are strobed on the falling edge, half a period after they were clocked.
  always @(negedge clk) begin
    logic [15:0] target;
    logic [15:0] pair;
    logic [15:0] lit;
    logic        released, reading, equalised, clocked;

    if (edges == 0) begin
      // Reset is held, or released with no rising edge yet: every row in reset and no read.
      expect_rows("word", word, '0);
      expect_rows("en", en, '0);
      expect_rows("rst_row_n", rst_row_n, '0);
      expect_bit("eq", eq, 1'b1);
      expect_bit("comp_clk", comp_clk, 1'b0);
      if ($isunknown(edge_bits)) fail($sformatf("edge_bits = %b in reset", edge_bits));
      bits_expected = edge_bits;
    end else begin
      cycle = (edges - 1) % StepLength;
      step  = ((edges - 1) / StepLength) % Rows;
      frame = (edges - 1) / (StepLength * Rows);

      target    = 16'd1 << step;
      pair      = (step == 0) ? target : (target | (target >> 1));
      // WORD holds two rows at every cycle: k-1 and k up to the end of the read, then k and k+1
      lit       = (cycle < ResetAgain) ? (target | ((step == 0) ? 16'h8000 : (target >> 1)))
                                       : (target | ((step == Rows - 1) ? 16'h0001 : (target << 1)));
      released  = cycle < ResetAgain;
      reading   = cycle >= EnOn && cycle < ResetAgain;
      equalised = !(cycle >= EqOff && cycle < ResetAgain);
      clocked   = cycle >= ClockOn && cycle < ResetAgain;

      // TIMING
      expect_rows("word", word, lit);
      expect_rows("en", en, reading ? target : 16'd0);
      expect_rows("rst_row_n", rst_row_n, released ? pair : 16'd0);
      expect_bit("eq", eq, equalised);
      expect_bit("comp_clk", comp_clk, clocked);

      // ORDER
      en_cycles = (en != 16'd0) ? en_cycles + 1 : 0;
      if ((en & ~word) != 16'd0) fail($sformatf("EN on a row without WORD (en %h, word %h)", en, word));
      if ((rst_row_n & ~word) != 16'd0)
        fail($sformatf("a row released without WORD (word %h, rst_row_n %h)", word, rst_row_n));
      if (eq === 1'b0 && en_cycles <= TurnOn) fail($sformatf("EQ low after %0d cycles of EN", en_cycles));
      if (comp_clk === 1'b1 && (eq !== 1'b0 || $countones(en) != 1 || (word & en) != en))
        fail($sformatf("comp_clk outside the read (eq %b, en %h, word %h)", eq, en, word));

      // DECISION
      if (cycle == ClockOn) begin
        check_drop($sformatf("B row %0d", step), sense_b[step], drop_b[step]);
        if (step > 0) check_drop($sformatf("B row %0d", step - 1), sense_b[step - 1], drop_b[step - 1]);
        check_drop($sformatf("A row %0d", step), sense_a[step], frame_drop_a(frame, step));
      end

      // EDGE BITS
      // The comparator holds its bit until its next clock, so the value on EDGE at the strobe is
      // the one that the sample edge saw. After a mismatch the bench follows the register again,
      // so that one slip gives one line.
      if (cycle == SampleEdge && step > 0) bits_expected[step] = edge_b;
      if (edge_bits !== bits_expected) begin
        fail($sformatf("edge_bits = %b, expected %b", edge_bits, bits_expected));
        bits_expected = edge_bits;
      end

      // NEXT FRAME
      // Every row is in reset from cycle 180 of the last step, so the rates can change here.
      if (step == Rows - 1 && cycle == 190) load_frame(frame + 1);

      // FRAME RESULT
      if (step == Rows - 1 && cycle == StepLength - 1) begin
        logic [15:1] wanted;
        for (int r = 1; r < Rows; r++) wanted[r] = expected_bit(frame, r);
        $display("frame %0d (%s): edge_bits[15:1] = %b, expected %b", frame, pattern_name(frame),
                 edge_bits, wanted);
        for (int r = 1; r < Rows; r++)
          if (edge_bits[r] !== wanted[r])
            fail($sformatf("edge bit of row %0d = %b, expected %b (%s)", r, edge_bits[r], wanted[r],
                           pattern_name(frame)));
        if (frame == Frames - 1) begin
          $display("failures = %0d", failures);
          $finish;
        end
      end
    end
  end

endmodule
