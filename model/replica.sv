// Replica bump pair driven by the programmed difference through pixel-like followers.
`timescale 1ns / 1ps

module replica_model
  import column_params::*;
(
    input  logic [1:0] sel,       // threshold code
    output real current           // drawn from BLR, A
);

  real prog_b;
  real out_a;
  real out_b;
  real unit_current [0:3];

  // TAP OF THE CODE
  assign prog_b = sel == 2'd0 ? ProgB0 : sel == 2'd1 ? ProgB1 : sel == 2'd2 ? ProgB2 : ProgB3;

  // FOLLOWERS
  // A and B come from the rppd ratio applied to the reference.
  assign out_a = ReplicaGain * ProgA + ReplicaOffset;
  assign out_b = ReplicaGain * prog_b + ReplicaOffset;

  // BUMPS
  // Two unit bumps take A-B and two take B-A, each one like the pixel's. The parameters come from
  // each sign's current fitted alone, read at its own output switch, because the sum of the two is
  // even in A-B and hides the centre. The cell is symmetric, so both signs carry the same current
  // and peak at the same A-B; the centre is an A-B, and the B-A bumps take it with its sign turned.
  bump_model #(.Peak(ReplicaPeak), .Slope(ReplicaSlope), .Centre(ReplicaCentre), .KeepAlive(ReplicaKeepAlive))
    bump1 (.in1(out_a), .in2(out_b), .enable(1'b1), .current(unit_current[0]));
  bump_model #(.Peak(ReplicaPeak), .Slope(ReplicaSlope), .Centre(ReplicaCentre), .KeepAlive(ReplicaKeepAlive))
    bump2 (.in1(out_a), .in2(out_b), .enable(1'b1), .current(unit_current[1]));
  bump_model #(.Peak(ReplicaPeak), .Slope(ReplicaSlope), .Centre(-ReplicaCentre), .KeepAlive(ReplicaKeepAlive))
    bump3 (.in1(out_b), .in2(out_a), .enable(1'b1), .current(unit_current[2]));
  bump_model #(.Peak(ReplicaPeak), .Slope(ReplicaSlope), .Centre(-ReplicaCentre), .KeepAlive(ReplicaKeepAlive))
    bump4 (.in1(out_b), .in2(out_a), .enable(1'b1), .current(unit_current[3]));

  assign current = unit_current[0] + unit_current[1] + unit_current[2] + unit_current[3];

endmodule
