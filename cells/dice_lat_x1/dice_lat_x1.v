// dice_lat_x1 -- behavioural model (ITSEL).  Transparent while G is high,
// holds on the falling edge of G.  Timing lives in build/<cell>/<cell>.v
// (specify block from the Liberty); this is the functional reference that the
// extracted-netlist simulation is compared with.
`timescale 1ns/1ps
`celldefine
module dice_lat_x1 (D, G, Q);
  input D, G;
  output Q;
  reg q_int;
  always @(D or G)
    if (G) q_int = D;
  assign Q = q_int;
endmodule
`endcelldefine
