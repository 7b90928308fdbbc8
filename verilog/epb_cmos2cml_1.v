// epb_cmos2cml_1: CMOS to CML transmitter, rhigh loads on an NMOS pair and tail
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
    (A => YP) = (0.0814562, 0.0919224);
    (A => YN) = (0.107221, 0.0914652);
  endspecify
endmodule
`endcelldefine
