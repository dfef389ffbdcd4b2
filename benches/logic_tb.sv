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
  localparam int  Frames     = 7;
  localparam real Decision   = ClockOn * Period;  // ns from the release to the comparator clock
  localparam real DropTolerance = 0.1;  // mV

  // POWER-DOWN TIMING, IN RISING EDGES
  localparam int  SyncEdges  = 3;      // from a change of pd to col_pd: two synchroniser flops and the output
  localparam int  WakeCycles = 250;    // from the fall of col_pd to the edge that starts step 0
  localparam int  DownAt     = 6;      // step of frame 5 in which pd rises
  localparam int  DownCycles = 40;     // strobes with pd high
  localparam int  Never      = 32'h7fffffff;

  logic        clk = 1'b0;
  logic        rst_n;
  logic [15:0] word;
  logic [15:0] en;
  logic [15:0] rst_row_n;
  logic        eq;
  logic        comp_clk;
  logic [15:1] edge_bits;
  logic [1:0]  code = 2'b01;
  logic        pd = 1'b0;
  logic [1:0]  sel;
  logic        col_pd;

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
      .comp_clk(comp_clk), .\edge (edge_b), .edge_bits(edge_bits), .code(code), .pd(pd), .sel(sel),
      .col_pd(col_pd));

  // Column A is at the left edge of the array, so its L is its own T.
  column_model column_a (
      .word(word), .en(en), .rst_row_n(rst_row_n), .eq(eq), .comp_clk(comp_clk), .sel(sel),
      .rate(rate_a), .left(out_a), .out(out_a), .sense(sense_a),
      .bitline_current(bitline_a), .replica_current(replica_a), .edge_bit(edge_a));
  column_model column_b (
      .word(word), .en(en), .rst_row_n(rst_row_n), .eq(eq), .comp_clk(comp_clk), .sel(sel),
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

  // THRESHOLD PATTERN
  // Rows alternate between T dark with U and L 135 mV brighter and the reverse, so every row has
  // both differences 45 mV clear of 90 and of 180 mV. Each is an edge at code 00 and none at 11.
  localparam real ThresholdDrop = 135.0;  // mV

  // FRAMES
  // The patterns alternate so that edge bits change from one frame to the next, and a sample
  // taken on the wrong edge shows in edge_bits even though the comparator holds its decision.
  // The code for the next frame is set in the middle of the frame before it. Frame 5 is cut short
  // by the power-down, during which the code of frame 6 is set.
  localparam int Steps     = 0;
  localparam int LeftEqual = 1;  // column B copied into column A, so L equals T and no row is an edge
  localparam int Threshold = 2;

  function automatic int frame_pattern(input int frame);
    case (frame)
      1, 5:    return LeftEqual;
      2, 3:    return Threshold;
      default: return Steps;
    endcase
  endfunction

  function automatic logic [1:0] frame_sel(input int frame);
    case (frame)
      2:       return 2'b00;
      3:       return 2'b11;
      6:       return 2'b10;
      default: return 2'b01;
    endcase
  endfunction

  function automatic string pattern_name(input int frame);
    case (frame_pattern(frame))
      LeftEqual: return "steps with L = T";
      Threshold: return $sformatf("threshold at code %b", frame_sel(frame));
      default:   return $sformatf("steps at code %b", frame_sel(frame));
    endcase
  endfunction

  function automatic logic expected_bit(input int frame, input int r);
    case (frame_pattern(frame))
      LeftEqual: return 1'b0;
      Threshold: return (frame_sel(frame) == 2'b00) ? 1'b1 : (frame_sel(frame) == 2'b11) ? 1'b0 : 1'bx;
      default:   return steps_bit[r];
    endcase
  endfunction

  function automatic real frame_drop_a(input int frame, input int r);
    case (frame_pattern(frame))
      LeftEqual: return drop_b[r];
      Threshold: return (r % 2) ? 0.0 : ThresholdDrop;
      default:   return drop_a[r];
    endcase
  endfunction

  function automatic real frame_drop_b(input int frame, input int r);
    if (frame_pattern(frame) == Threshold) return (r % 2) ? ThresholdDrop : 0.0;
    return drop_b[r];
  endfunction

  task automatic load_frame(input int frame);
    for (int r = 0; r < Rows; r++) begin
      rate_a[r] = frame_drop_a(frame, r) * 1e-3 / Decision;
      rate_b[r] = frame_drop_b(frame, r) * 1e-3 / Decision;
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
  string       place = "before step 0";
  logic [15:1] bits_expected;       // edge_bits as the bench has followed them
  logic [1:0]  sel_expected = 2'b01;
  int          en_cycles = 0;       // strobes in a row with EN on

  // POWER-DOWN STATE, IN RISING EDGES SINCE THE RELEASE
  int          down_from = Never;   // first edge with col_pd high and the rows idle
  int          up_from = Never;     // first edge with col_pd low again
  int          wake_at = Never;     // edge that starts step 0 of the first frame after the wake-up
  int          start = 1;           // edge that starts step 0 of first_frame
  int          first_frame = 0;
  logic        col_pd_before = 1'b0;
  int          fell_at = -1;        // edge at which col_pd was seen to fall
  bit          woke_en = 1'b0;
  bit          woke_clock = 1'b0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL %0.1f ns, %s: %s", $realtime, place, what);
  endtask

  task automatic expect_rows(input string name, input logic [15:0] got, input logic [15:0] wanted);
    if (got !== wanted) fail($sformatf("%s = %h, expected %h", name, got, wanted));
  endtask

  task automatic expect_bit(input string name, input logic got, input logic wanted);
    if (got !== wanted) fail($sformatf("%s = %b, expected %b", name, got, wanted));
  endtask

  task automatic expect_idle();
    expect_rows("word", word, '0);
    expect_rows("en", en, '0);
    expect_rows("rst_row_n", rst_row_n, '0);
    expect_bit("eq", eq, 1'b1);
    expect_bit("comp_clk", comp_clk, 1'b0);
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

  // POWER-DOWN STIMULUS
  // pd moves 13 or 27 ns after a strobe, away from both clock edges, as an asynchronous request does.
  initial begin
    wait (frame == 5 && step == DownAt && cycle == 100);
    #13 pd = 1'b1;
    repeat (DownCycles / 2) @(negedge clk);
    #13 code = frame_sel(6);
    repeat (DownCycles / 2) @(negedge clk);
    #27 pd = 1'b0;
  end

  // The edges at which col_pd must follow pd are counted from the rising edges before its change.
  always @(pd)
    if (pd === 1'b1) begin
      down_from = edges + SyncEdges;
    end else if (down_from != Never) begin
      up_from = edges + SyncEdges;
      wake_at = up_from + WakeCycles;
    end

  // REGISTERED OUTPUTS
  // Every output comes from a flop, so after the release it may only move on a rising edge.
  always @(word or en or rst_row_n or eq or comp_clk or edge_bits or sel or col_pd)
    if (rst_n === 1'b1 && $realtime != last_edge)
      fail($sformatf("outputs changed between clock edges (word %h, en %h, rst_row_n %h, eq %b, comp_clk %b, sel %b, col_pd %b)",
                     word, en, rst_row_n, eq, comp_clk, sel, col_pd));

  // CYCLE CHECKS
  // Outputs are strobed on the falling edge, half a period after they were clocked.
  always @(negedge clk) begin
    logic [15:0] target;
    logic [15:0] pair;
    logic [15:0] lit;
    logic        released, reading, equalised, clocked;
    int          count;

    if (edges == 0) begin
      // Reset is held, or released with no rising edge yet: every row in reset and no read.
      place = "before step 0";
      expect_idle();
      expect_bit("col_pd", col_pd, 1'b0);
      if ($isunknown(edge_bits)) fail($sformatf("edge_bits = %b in reset", edge_bits));
      bits_expected = edge_bits;
    end else if (edges >= down_from && edges < wake_at) begin
      // POWER-DOWN AND WAKE WAIT
      // The rows idle as in reset from the edge that raises col_pd to the one that starts step 0.
      if (edges == down_from) begin
        $display("frame %0d cut short at step %0d cycle %0d by the power-down", frame, step, cycle);
        first_frame = frame + 1;
        load_frame(first_frame);
      end
      if (edges < up_from) place = $sformatf("power-down, cycle %0d", edges - down_from);
      else place = $sformatf("wake-up, cycle %0d after col_pd fell", edges - up_from);
      expect_idle();
      expect_bit("col_pd", col_pd, edges < up_from);
      en_cycles = 0;
    end else begin
      if (edges >= wake_at) start = wake_at;
      count = edges - start;
      cycle = count % StepLength;
      step  = (count / StepLength) % Rows;
      frame = first_frame + count / (StepLength * Rows);
      place = $sformatf("frame %0d step %0d cycle %0d", frame, step, cycle);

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
      expect_bit("col_pd", col_pd, 1'b0);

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
        check_drop($sformatf("B row %0d", step), sense_b[step], frame_drop_b(frame, step));
        if (step > 0) check_drop($sformatf("B row %0d", step - 1), sense_b[step - 1], frame_drop_b(frame, step - 1));
        check_drop($sformatf("A row %0d", step), sense_a[step], frame_drop_a(frame, step));
      end

      // The comparator holds its bit until its next clock, so the value on EDGE at the strobe is
      // the one that the sample edge saw.
      if (cycle == SampleEdge && step > 0) bits_expected[step] = edge_b;

      // The code is loaded by the edge that starts step 0, and the bench changes it only at strobes.
      if (step == 0 && cycle == 0) sel_expected = code;
    end

    // THRESHOLD CODE
    if (sel !== sel_expected) fail($sformatf("sel = %b, expected %b", sel, sel_expected));

    // EDGE BITS
    // After a mismatch the bench follows the register again, so that one slip gives one line.
    if (edge_bits !== bits_expected) begin
      fail($sformatf("edge_bits = %b, expected %b", edge_bits, bits_expected));
      bits_expected = edge_bits;
    end

    // WAKE-UP ORDER
    // Counted from the outputs alone: the first EN and comparator clock after col_pd fell.
    if (col_pd === 1'b0 && col_pd_before === 1'b1) fell_at = edges;
    col_pd_before = col_pd;
    if (fell_at >= 0 && !woke_en && en !== 16'd0) begin
      woke_en = 1'b1;
      $display("wake-up: first EN %0d cycles after col_pd fell", edges - fell_at);
      if (edges - fell_at != WakeCycles + EnOn)
        fail($sformatf("first EN %0d cycles after col_pd fell, expected %0d", edges - fell_at, WakeCycles + EnOn));
    end
    if (fell_at >= 0 && !woke_clock && comp_clk !== 1'b0) begin
      woke_clock = 1'b1;
      if (edges - fell_at != WakeCycles + ClockOn)
        fail($sformatf("first comparator clock %0d cycles after col_pd fell, expected %0d", edges - fell_at,
                       WakeCycles + ClockOn));
    end

    // CODE FOR THE NEXT FRAME
    if (edges > 0 && step == 8 && cycle == 100 && frame >= 1 && frame <= 3) code = frame_sel(frame + 1);

    // NEXT FRAME
    // Every row is in reset from cycle 180 of the last step, so the rates can change here.
    if (edges > 0 && step == Rows - 1 && cycle == 190) load_frame(frame + 1);

    // FRAME RESULT
    if (edges > 0 && step == Rows - 1 && cycle == StepLength - 1) begin
      logic [15:1] wanted;
      for (int r = 1; r < Rows; r++) wanted[r] = expected_bit(frame, r);
      $display("frame %0d (%s): sel = %b, edge_bits[15:1] = %b, expected %b", frame, pattern_name(frame), sel,
               edge_bits, wanted);
      if (sel !== frame_sel(frame)) fail($sformatf("sel = %b through the frame, expected %b", sel, frame_sel(frame)));
      for (int r = 1; r < Rows; r++)
        if (edge_bits[r] !== wanted[r])
          fail($sformatf("edge bit of row %0d = %b, expected %b (%s)", r, edge_bits[r], wanted[r],
                         pattern_name(frame)));
      if (frame == Frames - 1) begin
        if (down_from == Never || !woke_en || !woke_clock) fail("no power-down and wake-up seen");
        $display("failures = %0d", failures);
        $finish;
      end
    end
  end

endmodule
