* epb_inv_16: inverter, 16 fingers of 0.74 um NMOS and 1.035 um PMOS
* written by epb (python3 -m epb build) from the cell description, do not edit
.subckt epb_inv_16 Y A VDD VSS
XMN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN2 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN3 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN4 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN5 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN6 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN7 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN8 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN9 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN10 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN11 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN12 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN13 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN14 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN15 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP0 Y A VDD VDD sg13_lv_pmos w=1.035u l=0.13u
XMP1 Y A VDD VDD sg13_lv_pmos w=1.035u l=0.13u
XMP2 Y A VDD VDD sg13_lv_pmos w=1.035u l=0.13u
XMP3 Y A VDD VDD sg13_lv_pmos w=1.035u l=0.13u
XMP4 Y A VDD VDD sg13_lv_pmos w=1.035u l=0.13u
XMP5 Y A VDD VDD sg13_lv_pmos w=1.035u l=0.13u
XMP6 Y A VDD VDD sg13_lv_pmos w=1.035u l=0.13u
XMP7 Y A VDD VDD sg13_lv_pmos w=1.035u l=0.13u
XMP8 Y A VDD VDD sg13_lv_pmos w=1.035u l=0.13u
XMP9 Y A VDD VDD sg13_lv_pmos w=1.035u l=0.13u
XMP10 Y A VDD VDD sg13_lv_pmos w=1.035u l=0.13u
XMP11 Y A VDD VDD sg13_lv_pmos w=1.035u l=0.13u
XMP12 Y A VDD VDD sg13_lv_pmos w=1.035u l=0.13u
XMP13 Y A VDD VDD sg13_lv_pmos w=1.035u l=0.13u
XMP14 Y A VDD VDD sg13_lv_pmos w=1.035u l=0.13u
XMP15 Y A VDD VDD sg13_lv_pmos w=1.035u l=0.13u
.ends
