// epb_inv_16: inverter, 16 fingers of 0.74 um NMOS and 1.035 um PMOS
// written by epb (python3 -m epb char) from the cell description, do not edit
`timescale 1ns/1ps
`celldefine
module epb_inv_16 (Y, A);
  output Y;
  input A;
  assign Y = ~A;

  // cell_rise and cell_fall of typ_1p20V_25C at 0.04 ns input slew and 0.16 pF
  specify
    (A => Y) = (0.0551815, 0.0465434);
  endspecify
endmodule
`endcelldefine
