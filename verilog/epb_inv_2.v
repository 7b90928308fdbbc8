// epb_inv_2: inverter, 2 fingers of 0.74 um NMOS and 1.12 um PMOS
// written by epb (python3 -m epb build) from the cell description, do not edit
`timescale 1ns/1ps
`celldefine
module epb_inv_2 (Y, A);
  output Y;
  input A;
  assign Y = ~A;
endmodule
`endcelldefine
