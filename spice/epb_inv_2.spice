* epb_inv_2: inverter, 2 fingers of 0.74 um NMOS and 1.035 um PMOS
* written by epb (python3 -m epb build) from the cell description, do not edit
.subckt epb_inv_2 Y A VDD VSS
XMN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP0 Y A VDD VDD sg13_lv_pmos w=1.035u l=0.13u
XMP1 Y A VDD VDD sg13_lv_pmos w=1.035u l=0.13u
.ends
