* epb_cmos2cml_1: CMOS to CML transmitter, rppd loads on an NMOS pair and tail
* written by epb (python3 -m epb build) from the cell description, do not edit
.subckt epb_cmos2cml_1 YP YN A VBN VDD VSS
XMSN0 N1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMSN1 N1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMSP0 N1 A VDD VDD sg13_lv_pmos w=0.47u l=0.13u
XMSP1 N1 A VDD VDD sg13_lv_pmos w=0.47u l=0.13u
XMGN0 N2 VDD A VSS sg13_lv_nmos w=0.5u l=0.13u
XMGN1 N2 VDD A VSS sg13_lv_nmos w=0.5u l=0.13u
XMGP0 N2 VSS A VDD sg13_lv_pmos w=0.75u l=0.13u
XMGP1 N2 VSS A VDD sg13_lv_pmos w=0.75u l=0.13u
XMDTN0 AT N1 VSS VSS sg13_lv_nmos w=0.75u l=0.13u
XMDTP0 AT N1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMDBN0 AB N2 VSS VSS sg13_lv_nmos w=0.75u l=0.13u
XMDBP0 AB N2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMPP0 YP AB TAIL VSS sg13_lv_nmos w=1u l=0.13u
XMPN0 YN AT TAIL VSS sg13_lv_nmos w=1u l=0.13u
XMT0 TAIL VBN VSS VSS sg13_lv_nmos w=1u l=0.5u
XMT1 TAIL VBN VSS VSS sg13_lv_nmos w=1u l=0.5u
XMT2 TAIL VBN VSS VSS sg13_lv_nmos w=1u l=0.5u
XMT3 TAIL VBN VSS VSS sg13_lv_nmos w=1u l=0.5u
XMT4 TAIL VBN VSS VSS sg13_lv_nmos w=1u l=0.5u
XMT5 TAIL VBN VSS VSS sg13_lv_nmos w=1u l=0.5u
XMT6 TAIL VBN VSS VSS sg13_lv_nmos w=1u l=0.5u
XMT7 TAIL VBN VSS VSS sg13_lv_nmos w=1u l=0.5u
XMT8 TAIL VBN VSS VSS sg13_lv_nmos w=1u l=0.5u
XMT9 TAIL VBN VSS VSS sg13_lv_nmos w=1u l=0.5u
XMT10 TAIL VBN VSS VSS sg13_lv_nmos w=1u l=0.5u
XMT11 TAIL VBN VSS VSS sg13_lv_nmos w=1u l=0.5u
XMT12 TAIL VBN VSS VSS sg13_lv_nmos w=1u l=0.5u
XMT13 TAIL VBN VSS VSS sg13_lv_nmos w=1u l=0.5u
XMT14 TAIL VBN VSS VSS sg13_lv_nmos w=1u l=0.5u
XRLP VDD YP VDD rppd w=1u l=8.8u
XRLN VDD YN VDD rppd w=1u l=8.8u
.ends
