// epb_cml2cmos_1: CML to CMOS receiver, folded NMOS pair on rhigh feeds with restoring inverters
// written by epb (python3 -m epb char) from the cell description, do not edit
`timescale 1ns/1ps
`celldefine
module epb_cml2cmos_1 (Y, AP, AN, VBN);
  output Y;
  input AP;
  input AN;
  input VBN;
  assign Y = AP;

  // cell_rise and cell_fall of typ_1p20V_25C at 0.04 ns input slew and 0.01 pF
  specify
    (AP => Y) = (0.288786, 0.27373);
  endspecify
endmodule
`endcelldefine
