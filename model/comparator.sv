// Column comparator: diode loads, equaliser, preamp offset and a clocked latch with hold.
`timescale 1ns / 1ps

module comparator_model
  import column_params::*;
(
    input  real  bitline_current,  // A
    input  real  replica_current,  // A
    input  logic eq,
    input  logic clk,
    output logic edge_bit
);

  real bl;
  real blr;
  real load_bl;
  real load_blr;

  function automatic real log_ratio(input real current);  // ln(I / 10 nA), floored at 1 fA
    return $ln((current > 1e-15 ? current : 1e-15) / 10e-9);
  endfunction

  // DIODE LOADS
  // Each load drops its VSG at 10 nA plus n UT ln(I / 10 nA); BLR shares its current between two.
  assign load_bl  = Vdd - (LoadBlAt10n + LoadSlope * log_ratio(bitline_current));
  assign load_blr = Vdd - (LoadBlrAt10n + LoadSlope * log_ratio(replica_current / 2.0));

  // EQUALISER
  assign bl  = (eq === 1'b0) ? load_bl : (load_bl + load_blr) / 2.0;
  assign blr = (eq === 1'b0) ? load_blr : (load_bl + load_blr) / 2.0;

  // LATCH AND HOLD
  // A bitline above BLR by more than the preamp's input offset means the sum fell below the
  // reference. The bit is taken once the latch has resolved, and the SR stage holds it until the
  // next clock.
  initial edge_bit = 1'b0;
  always @(posedge clk) begin
    #(LatchDelay);
    edge_bit = bl - blr > ComparatorOffset;
  end

endmodule
