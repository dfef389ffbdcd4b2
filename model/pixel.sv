// 3T pixel with hard reset, source follower and row-switched load, as real numbers.
`timescale 1ns / 1ps

module pixel_model
  import column_params::*;
(
    input  logic rst_n,           // reset released while high
    input  logic word,            // follower load on while high
    input  real  now,             // time of the latest control event, ns
    input  real  rate,            // sense-node discharge by the photocurrent, V/ns
    output real  sense,
    output real  out
);

  real released_at = 0.0;

  always @(posedge rst_n) released_at = $realtime;

  // SENSE NODE
  // Hard reset to VDD, then a linear discharge, held at SenseFloor far below the sense-node range.
  assign sense = (rst_n !== 1'b1) ? Vdd
               : (Vdd - rate * (now - released_at) > SenseFloor) ? Vdd - rate * (now - released_at)
               : SenseFloor;

  // FOLLOWER
  // Without its load the follower's output floats high, which the model takes as VDD.
  assign out = (word === 1'b1) ? PixelGain * sense + PixelOffset : Vdd;

endmodule
