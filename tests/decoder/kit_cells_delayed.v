// ============================================================================
// kit_cells_delayed.v   timed stand-ins for three sg13g2 cells
// ============================================================================

// The kit's Verilog models of these cells carry no delay, so the release
// overlap of the decoder would vanish in Icarus. These stand-ins keep the
// kit's cell names, ports and functions and give the delay cell 0.45 ns, its
// delay into one flop-sized load at ss_cold.

`timescale 1ns / 1ps

module sg13g2_dlygate4sd3_1 (output X, input A);
  assign #0.45 X = A;
endmodule

module sg13g2_nor2_1 (output Y, input A, input B);
  assign Y = ~(A | B);
endmodule

module sg13g2_inv_8 (output Y, input A);
  assign Y = ~A;
endmodule
