// ITSEL test case: functional model of the kit's transparent-high latch
// sg13g2_dlhq_1 with the kit's port names (the kit's own model needs the
// delayed nets of $setuphold, which Icarus does not drive).  Used to show that
// the function stimulus is fair: the kit latch passes it at typ and slow.
`timescale 1ns/1ps
module sg13g2_dlhq_1 (Q, D, GATE);
  output Q;
  input D, GATE;
  reg q_int;
  always @(D or GATE)
    if (GATE) q_int = D;
  assign Q = q_int;
endmodule
