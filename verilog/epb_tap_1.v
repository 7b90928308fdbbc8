// epb_tap_1: end cap and well tap
// written by epb (python3 -m epb char) from the cell description, do not edit
`timescale 1ns/1ps
`celldefine
module epb_tap_1 ();
endmodule
`endcelldefine
