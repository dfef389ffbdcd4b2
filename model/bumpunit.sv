// Pixel bump unit that compares T with its upper and left neighbours onto the bitline.
`timescale 1ns / 1ps

module bumpunit_model
  import column_params::*;
(
    input  real  t,
    input  real  u,
    input  real  l,
    input  logic en,
    output real  current          // drawn from BL, A
);

  real upper;
  real left;

  bump_model #(.Peak(UpperPeak), .Slope(UpperSlope), .Centre(UpperCentre), .KeepAlive(UpperKeepAlive))
    bump_upper (.in1(t), .in2(u), .enable(en), .current(upper));
  bump_model #(.Peak(LeftPeak), .Slope(LeftSlope), .Centre(LeftCentre), .KeepAlive(LeftKeepAlive))
    bump_left (.in1(t), .in2(l), .enable(en), .current(left));

  // An idle unit's output switch still leaks into BL.
  assign current = (en === 1'b1) ? upper + left : IdleLeak;

endmodule
