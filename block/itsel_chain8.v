// itsel_chain8 -- two-phase shift chain of 8 DICE latches read out by a
// pipeline of 2 DICE flip-flops (ITSEL block).
// Latch i is transparent while its G is high: G = PHI1 for even i, PHI2 for
// odd i (non-overlapping clocks).  DIN -> l0 -> l1 -> ... -> l7 -> f0 -> f1 -> DOUT.
// The flip-flops take D on the rising edge of RCLK (the read-out clock); RST_N
// low clears them (asynchronous, active low).
// Checked against block/spec.json by itsel.block.check_block_netlist.
module itsel_chain8 (DIN, PHI1, PHI2, RCLK, RST_N, DOUT);
  input DIN;
  input PHI1;
  input PHI2;
  input RCLK;
  input RST_N;
  output DOUT;
  wire q0, q1, q2, q3, q4, q5, q6, q7, r0;

  dice_lat_x1 l0 (.D(DIN), .G(PHI1), .Q(q0));
  dice_lat_x1 l1 (.D(q0),  .G(PHI2), .Q(q1));
  dice_lat_x1 l2 (.D(q1),  .G(PHI1), .Q(q2));
  dice_lat_x1 l3 (.D(q2),  .G(PHI2), .Q(q3));
  dice_lat_x1 l4 (.D(q3),  .G(PHI1), .Q(q4));
  dice_lat_x1 l5 (.D(q4),  .G(PHI2), .Q(q5));
  dice_lat_x1 l6 (.D(q5),  .G(PHI1), .Q(q6));
  dice_lat_x1 l7 (.D(q6),  .G(PHI2), .Q(q7));

  dice_dffr_x1 f0 (.D(q7), .CLK(RCLK), .RESET_B(RST_N), .Q(r0));
  dice_dffr_x1 f1 (.D(r0), .CLK(RCLK), .RESET_B(RST_N), .Q(DOUT));
endmodule
