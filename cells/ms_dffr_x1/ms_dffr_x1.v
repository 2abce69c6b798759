// ms_dffr_x1 -- behavioural model (ITSEL).  Positive-edge D flip-flop with
// asynchronous active-low clear: Q takes D on the rising edge of CLK; while
// RESET_B is low Q is 0.  Timing lives in build/<cell>/<cell>.v (specify block
// from the Liberty); this is the functional reference that the
// extracted-netlist simulation is compared with.
`timescale 1ns/1ps
`celldefine
module ms_dffr_x1 (CLK, D, RESET_B, Q);
  input CLK, D, RESET_B;
  output Q;
  reg q_int;
  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B) q_int <= 1'b0;
    else q_int <= D;
  assign Q = q_int;
endmodule
`endcelldefine
