* epb_cml2cmos_1: CML to CMOS receiver, folded NMOS pair on rhigh feeds with restoring inverters
* written by epb (python3 -m epb build) from the cell description, do not edit
.subckt epb_cml2cmos_1 Y AP AN VBN VDD VSS VSST
XMVN0 VB1 VBN VSS VSS sg13_lv_nmos w=1u l=0.5u
XMVM0 VB1 VB1 VDD VDD sg13_lv_pmos w=1u l=0.5u
XMVM1 VB1 VB1 VDD VDD sg13_lv_pmos w=1u l=0.5u
XMVM2 VB1 VB1 VDD VDD sg13_lv_pmos w=1u l=0.5u
XMVM3 VB1 VB1 VDD VDD sg13_lv_pmos w=1u l=0.5u
XMVO0 VBL VB1 VDD VDD sg13_lv_pmos w=1u l=0.5u
XMVO1 VBL VB1 VDD VDD sg13_lv_pmos w=1u l=0.5u
XMVO2 VBL VB1 VDD VDD sg13_lv_pmos w=1u l=0.5u
XMVO3 VBL VB1 VDD VDD sg13_lv_pmos w=1u l=0.5u
XMVD0 VBL VBL VSS VSS sg13_lv_nmos w=1u l=0.13u
XMPA0 FA AP TAIL VSS sg13_lv_nmos w=1u l=0.13u
XMPA1 FA AP TAIL VSS sg13_lv_nmos w=1u l=0.13u
XMPA2 FA AP TAIL VSS sg13_lv_nmos w=1u l=0.13u
XMPA3 FA AP TAIL VSS sg13_lv_nmos w=1u l=0.13u
XMPA4 FA AP TAIL VSS sg13_lv_nmos w=1u l=0.13u
XMPB0 FB AN TAIL VSS sg13_lv_nmos w=1u l=0.13u
XMPB1 FB AN TAIL VSS sg13_lv_nmos w=1u l=0.13u
XMPB2 FB AN TAIL VSS sg13_lv_nmos w=1u l=0.13u
XMPB3 FB AN TAIL VSS sg13_lv_nmos w=1u l=0.13u
XMPB4 FB AN TAIL VSS sg13_lv_nmos w=1u l=0.13u
XMT0 TAIL VBL VSST VSS sg13_lv_nmos w=1u l=0.13u
XMT1 TAIL VBL VSST VSS sg13_lv_nmos w=1u l=0.13u
XMT2 TAIL VBL VSST VSS sg13_lv_nmos w=1u l=0.13u
XMT3 TAIL VBL VSST VSS sg13_lv_nmos w=1u l=0.13u
XMT4 TAIL VBL VSST VSS sg13_lv_nmos w=1u l=0.13u
XMT5 TAIL VBL VSST VSS sg13_lv_nmos w=1u l=0.13u
XMT6 TAIL VBL VSST VSS sg13_lv_nmos w=1u l=0.13u
XMT7 TAIL VBL VSST VSS sg13_lv_nmos w=1u l=0.13u
XMT8 TAIL VBL VSST VSS sg13_lv_nmos w=1u l=0.13u
XMT9 TAIL VBL VSST VSS sg13_lv_nmos w=1u l=0.13u
XMT10 TAIL VBL VSST VSS sg13_lv_nmos w=1u l=0.13u
XMT11 TAIL VBL VSST VSS sg13_lv_nmos w=1u l=0.13u
XMT12 TAIL VBL VSST VSS sg13_lv_nmos w=1u l=0.13u
XMT13 TAIL VBL VSST VSS sg13_lv_nmos w=1u l=0.13u
XMT14 TAIL VBL VSST VSS sg13_lv_nmos w=1u l=0.13u
XMT15 TAIL VBL VSST VSS sg13_lv_nmos w=1u l=0.13u
XRFA0 VDD FA VDD rhigh w=1u l=2u
XRFA1 VDD FA VDD rhigh w=1u l=2u
XRFB0 VDD FB VDD rhigh w=1u l=2u
XRFB1 VDD FB VDD rhigh w=1u l=2u
XMCB0 OUT VBP FB VDD sg13_lv_pmos w=1u l=0.13u
XMCB1 OUT VBP FB VDD sg13_lv_pmos w=1u l=0.13u
XMCB2 OUT VBP FB VDD sg13_lv_pmos w=1u l=0.13u
XMCB3 OUT VBP FB VDD sg13_lv_pmos w=1u l=0.13u
XMCA0 MA VBP FA VDD sg13_lv_pmos w=1u l=0.13u
XMCA1 MA VBP FA VDD sg13_lv_pmos w=1u l=0.13u
XMCA2 MA VBP FA VDD sg13_lv_pmos w=1u l=0.13u
XMCA3 MA VBP FA VDD sg13_lv_pmos w=1u l=0.13u
XMDA0 OUTB VBP FA VDD sg13_lv_pmos w=1u l=0.13u
XMDA1 OUTB VBP FA VDD sg13_lv_pmos w=1u l=0.13u
XMDA2 OUTB VBP FA VDD sg13_lv_pmos w=1u l=0.13u
XMDA3 OUTB VBP FA VDD sg13_lv_pmos w=1u l=0.13u
XMDB0 MB VBP FB VDD sg13_lv_pmos w=1u l=0.13u
XMDB1 MB VBP FB VDD sg13_lv_pmos w=1u l=0.13u
XMDB2 MB VBP FB VDD sg13_lv_pmos w=1u l=0.13u
XMDB3 MB VBP FB VDD sg13_lv_pmos w=1u l=0.13u
XMMA0 MA MA VSS VSS sg13_lv_nmos w=1u l=0.3u
XMMA1 MA MA VSS VSS sg13_lv_nmos w=1u l=0.3u
XMMO0 OUT MA VSS VSS sg13_lv_nmos w=1u l=0.3u
XMMO1 OUT MA VSS VSS sg13_lv_nmos w=1u l=0.3u
XMMB0 MB MB VSS VSS sg13_lv_nmos w=1u l=0.3u
XMMB1 MB MB VSS VSS sg13_lv_nmos w=1u l=0.3u
XMMP0 OUTB MB VSS VSS sg13_lv_nmos w=1u l=0.3u
XMMP1 OUTB MB VSS VSS sg13_lv_nmos w=1u l=0.3u
XRV0 VDD V1 VDD rhigh w=0.5u l=0.9u
XRV1 V1 V2 VDD rhigh w=0.5u l=0.9u
XRV2 V2 V3 VDD rhigh w=0.5u l=0.9u
XRV3 V3 VR VDD rhigh w=0.5u l=0.9u
XMRD0 VBP VBP VR VDD sg13_lv_pmos w=1u l=0.13u
XMRD1 VBP VBP VR VDD sg13_lv_pmos w=1u l=0.13u
XMRD2 VBP VBP VR VDD sg13_lv_pmos w=1u l=0.13u
XMRD3 VBP VBP VR VDD sg13_lv_pmos w=1u l=0.13u
XMRT0 VBP VBL VSST VSS sg13_lv_nmos w=1u l=0.13u
XMRT1 VBP VBL VSST VSS sg13_lv_nmos w=1u l=0.13u
XMIN10 O1 OUT VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMIN11 O1 OUT VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMIP10 O1 OUT VDD VDD sg13_lv_pmos w=1.185u l=0.13u
XMIP11 O1 OUT VDD VDD sg13_lv_pmos w=1.185u l=0.13u
XRB1 OUT O1 VSS rhigh w=0.5u l=5u
XMIN20 O2 OUTB VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMIN21 O2 OUTB VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMIP20 O2 OUTB VDD VDD sg13_lv_pmos w=1.185u l=0.13u
XMIP21 O2 OUTB VDD VDD sg13_lv_pmos w=1.185u l=0.13u
XRB2 OUTB O2 VSS rhigh w=0.5u l=5u
XMXNA0 O2 O1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMXNA1 O2 O1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMXPA0 O2 O1 VDD VDD sg13_lv_pmos w=0.48u l=0.13u
XMXPA1 O2 O1 VDD VDD sg13_lv_pmos w=0.48u l=0.13u
XMXNB0 O1 O2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMXNB1 O1 O2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMXPB0 O1 O2 VDD VDD sg13_lv_pmos w=0.48u l=0.13u
XMXPB1 O1 O2 VDD VDD sg13_lv_pmos w=0.48u l=0.13u
XMYN0 Y O1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMYN1 Y O1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMYP0 Y O1 VDD VDD sg13_lv_pmos w=1.185u l=0.13u
XMYP1 Y O1 VDD VDD sg13_lv_pmos w=1.185u l=0.13u
XMZN0 Z O2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMZN1 Z O2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMZP0 Z O2 VDD VDD sg13_lv_pmos w=1.185u l=0.13u
XMZP1 Z O2 VDD VDD sg13_lv_pmos w=1.185u l=0.13u
.ends
