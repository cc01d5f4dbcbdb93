`timescale 1ns/10ps
`celldefine
module dly2_x1 (X, A);
  output X;
  input A;

  buf (X, A);
endmodule
`endcelldefine
