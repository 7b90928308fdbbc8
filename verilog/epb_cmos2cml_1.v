// epb_cmos2cml_1: CMOS to CML transmitter, rppd loads on an NMOS pair and tail
// written by epb (python3 -m epb char) from the cell description, do not edit
`timescale 1ns/1ps
`celldefine
module epb_cmos2cml_1 (YP, YN, A, VBN);
  output YP;
  output YN;
  input A;
  input VBN;
  assign YP = A;
  assign YN = ~A;

  // cell_rise and cell_fall of typ_1p20V_25C at 0.04 ns input slew and 0.01 pF
  specify
    (A => YP) = (0.0632134, 0.0838662);
    (A => YN) = (0.0889391, 0.0868403);
  endspecify
endmodule
`endcelldefine
