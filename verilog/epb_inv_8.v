// epb_inv_8: inverter, 8 fingers of 0.74 um NMOS and 1.035 um PMOS
// written by epb (python3 -m epb char) from the cell description, do not edit
`timescale 1ns/1ps
`celldefine
module epb_inv_8 (Y, A);
  output Y;
  input A;
  assign Y = ~A;

  // cell_rise and cell_fall of typ_1p20V_25C at 0.04 ns input slew and 0.08 pF
  specify
    (A => Y) = (0.0551953, 0.0465516);
  endspecify
endmodule
`endcelldefine
