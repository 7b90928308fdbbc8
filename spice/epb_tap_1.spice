* epb_tap_1: end cap and well tap
* written by epb (python3 -m epb build) from the cell description, do not edit
.subckt epb_tap_1 VDD VSS
.ends
