// ITSEL test case: a wrong model of the kit flop sg13g2_dfrbp_1 (same ports)
// that ignores the asynchronous clear.  The function check must find that it
// disagrees with the values the flop stimulus states.
`timescale 1ns/1ps
module sg13g2_dfrbp_1 (Q, Q_N, CLK, D, RESET_B);
  output Q, Q_N;
  input CLK, D, RESET_B;
  reg q_int;
  always @(posedge CLK)
    q_int <= D;
  assign Q = q_int;
  assign Q_N = ~q_int;
endmodule
