// Self-test counter cosimulation top

`timescale 1ns/1ps

// One input and one output vector, since d_cosim maps ports by position. ngspice lists each
// vector's bits from the most significant down:
//   din  [18:0]: clk, rst_n, window, expected[15:0]
//   dout [17:0]: done, pass, count[15:0]
module vt_selftest_cosim (
  input  logic [18:0] din,
  output logic [17:0] dout
);

  vt_selftest counter (
    .clk     (din[18]),
    .rst_n   (din[17]),
    .window  (din[16]),
    .expected(din[15:0]),
    .done    (dout[17]),
    .pass    (dout[16]),
    .count   (dout[15:0])
  );

endmodule
