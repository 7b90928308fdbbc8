// epb_bias_1: replica bias of the CML transmitter, VBN held by an amplifier loop
// written by epb (python3 -m epb char) from the cell description, do not edit
`timescale 1ns/1ps
`celldefine
module epb_bias_1 (VBN);
  output VBN;
endmodule
`endcelldefine
