// Row sequencer that releases, reads and resets two pixel rows per step.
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
    output logic [15:1] edge_bits,
    input  logic [1:0]  code,      // threshold code, static
    input  logic        pd,        // power-down request, asynchronous
    output logic [1:0]  sel,
    output logic        col_pd
);

  // STEP TIMING, IN CLOCK CYCLES
  localparam int unsigned StepCycles  = 200;
  localparam int unsigned ReadStart   = 160;
  localparam int unsigned EqEnd       = 164;   // EQ held across the unit's turn-on
  localparam int unsigned CompStart   = 177;
  localparam int unsigned SampleCycle = 179;
  localparam int unsigned ReadEnd     = 180;

  // WAKE-UP, IN CLOCK CYCLES
  // 25 us at 10 MHz from the fall of col_pd to the start of step 0, against the
  // column's 20 us wake-up.
  localparam int unsigned WakeCycles  = 250;

  logic [3:0] row;                 // target row k of the current step
  logic [7:0] cycle;               // cycle within the step
  logic [3:0] next_row;
  logic [7:0] next_cycle;

  logic       pd_meta;
  logic       pd_sync;
  logic [7:0] wake;                // cycles left before step 0 may start
  logic       running;
  logic       frame_start;

  logic       integrate;
  logic       read;
  logic       compare;
  logic       equalize;
  logic [15:0] target;
  logic [15:0] upper;
  logic [15:0] previous;           // row k-1, and row 15 before row 0
  logic [15:0] following;          // row k+1, and row 0 after row 15
  logic [15:0] next_word;
  logic [15:0] next_en;
  logic [15:0] next_rst_row_n;

  // POWER-DOWN SYNCHRONISER
  // The flops reset to 0, so a pd held high through reset is seen two edges after
  // the release. Step 0 runs for those two cycles, far ahead of its read.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pd_meta <= 1'b0;
      pd_sync <= 1'b0;
    end else begin
      pd_meta <= pd;
      pd_sync <= pd_meta;
    end
  end

  assign running = !pd_sync && wake == 8'd0;

  // STEP COUNTER
  always_comb begin
    if (cycle == 8'(StepCycles - 1)) begin
      next_cycle = '0;
      next_row   = row + 4'd1;
    end else begin
      next_cycle = cycle + 8'd1;
      next_row   = row;
    end
    frame_start = running && next_row == 4'd0 && next_cycle == 8'd0;
  end

  // ROW DECODE OF THE NEXT CYCLE
  // Outputs are registered from the next state, so every line changes on the
  // clock edge that starts its cycle and never glitches.
  always_comb begin
    integrate = next_cycle < 8'(ReadEnd);
    read      = next_cycle >= 8'(ReadStart) && next_cycle < 8'(ReadEnd);
    compare   = next_cycle >= 8'(CompStart) && next_cycle < 8'(ReadEnd);
    equalize  = !(next_cycle >= 8'(EqEnd) && next_cycle < 8'(ReadEnd));
    target    = 16'd1 << next_row;
    upper     = (next_row == 4'd0) ? 16'd0 : (16'd1 << (next_row - 4'd1));
    previous  = 16'd1 << (next_row - 4'd1);
    following = 16'd1 << (next_row + 4'd1);

    next_word      = integrate ? (target | previous) : (target | following);
    next_en        = read ? target : '0;
    next_rst_row_n = integrate ? (target | upper) : '0;
  end

  // The reset state is the last cycle of row 15, so the first edge after
  // rst_n is released starts step 0 of a new frame.
  // WORD keeps exactly two rows on. At the end of each read row k-1 turns
  // off as row k+1 turns on, still in reset, so the pixel loads' kick on VBN
  // is one row's turn-on against another's turn-off, a whole step before the
  // next read. Row 15 stays on through step 0 for the same reason.
  // Power-down and the wake wait hold the rows as reset does and park the
  // counter in the reset state, so the first edge after the wait starts step 0.
  // The selects are conditional operators rather than an if, so that an unknown
  // pd reaches the outputs in simulation instead of reading as a power-down.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      row       <= 4'd15;
      cycle     <= 8'(StepCycles - 1);
      wake      <= '0;
      col_pd    <= 1'b0;
      word      <= '0;
      en        <= '0;
      rst_row_n <= '0;
      eq        <= 1'b1;
      comp_clk  <= 1'b0;
    end else begin
      row       <= running ? next_row : 4'd15;
      cycle     <= running ? next_cycle : 8'(StepCycles - 1);
      wake      <= pd_sync ? 8'(WakeCycles) : (wake == 8'd0) ? 8'd0 : wake - 8'd1;
      col_pd    <= pd_sync;
      word      <= running ? next_word : '0;
      en        <= running ? next_en : '0;
      rst_row_n <= running ? next_rst_row_n : '0;
      eq        <= running ? equalize : 1'b1;
      comp_clk  <= running ? compare : 1'b0;
    end
  end

  // THRESHOLD CODE
  // Taken only as a frame starts, so every row of a frame is judged alike.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sel <= 2'b01;
    end else begin
      sel <= frame_start ? code : sel;
    end
  end

  // EDGE SAMPLE
  // The bit of row k is taken on the edge that starts cycle 179, two cycles
  // after the comparator clock rose. Row 0 is not judged.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      edge_bits <= '0;
    end else if (running && next_cycle == 8'(SampleCycle) && next_row != 4'd0) begin
      edge_bits[next_row] <= \edge ;
    end
  end

endmodule
