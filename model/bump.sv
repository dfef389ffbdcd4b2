// Delbruck bump with keep-alive currents in its mirror diodes.
`timescale 1ns / 1ps

module bump_model #(
    parameter real Peak      = 0.0,  // I0, a quarter of the tail current, A
    parameter real Slope     = 0.0,  // kappa / 2UT, 1/V
    parameter real Centre    = 0.0,  // input difference of the peak, V
    parameter real KeepAlive = 0.0   // into each mirror diode, A
) (
    input  real  in1,
    input  real  in2,
    input  logic enable,
    output real  current
);

  real tail;
  real first;
  real second;

  // INPUT PAIR
  // The pair splits its tail as a logistic of kappa dV / UT.
  assign tail   = 4.0 * Peak;
  assign first  = tail / (1.0 + $exp(-2.0 * Slope * (in1 - in2 - Centre)));
  assign second = tail - first;

  // CORRELATOR
  // The series pair passes I1 I2 / (I1 + I2), which is I0 sech^2(kappa dV / 2UT); each diode's
  // keep-alive adds to its side.
  assign current = (enable === 1'b1)
                 ? (first + KeepAlive) * (second + KeepAlive) / (tail + 2.0 * KeepAlive) : 0.0;

endmodule
