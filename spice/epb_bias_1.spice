* epb_bias_1: replica bias of the CML transmitter, VBN held by an amplifier loop
* written by epb (python3 -m epb build) from the cell description, do not edit
.subckt epb_bias_1 VBN VDD VSS
XRD0 VDD D1 VSS rhigh w=0.5u l=2u
XRD1 D1 D2 VSS rhigh w=0.5u l=2u
XRD2 D2 VREF VSS rhigh w=0.5u l=2u
XRD3 VREF D4 VSS rhigh w=0.5u l=2u
XRD4 D4 D5 VSS rhigh w=0.5u l=2u
XRD5 D5 D6 VSS rhigh w=0.5u l=2u
XRD6 D6 D7 VSS rhigh w=0.5u l=2u
XRD7 D7 D8 VSS rhigh w=0.5u l=2u
XRD8 D8 D9 VSS rhigh w=0.5u l=2u
XRD9 D9 VSS VSS rhigh w=0.5u l=2u
XRR0 VDD R1 VDD rppd w=1u l=8.8u
XRR1 R1 R2 VDD rppd w=1u l=8.8u
XRR2 R2 R3 VDD rppd w=1u l=8.8u
XRR3 R3 R4 VDD rppd w=1u l=8.8u
XRR4 R4 VREP VDD rppd w=1u l=8.8u
XMRS VREP VDD RTAIL VSS sg13_lv_nmos w=0.2u l=0.13u
XMRT0 RTAIL VBN VSS VSS sg13_lv_nmos w=1u l=0.5u
XMRT1 RTAIL VBN VSS VSS sg13_lv_nmos w=1u l=0.5u
XMRT2 RTAIL VBN VSS VSS sg13_lv_nmos w=1u l=0.5u
XMAR0 VM VREF VX VSS sg13_lv_nmos w=0.3u l=2u
XMAR1 VM VREF VX VSS sg13_lv_nmos w=0.3u l=2u
XMAR2 VM VREF VX VSS sg13_lv_nmos w=0.3u l=2u
XMAR3 VM VREF VX VSS sg13_lv_nmos w=0.3u l=2u
XMAP0 VG VREP VX VSS sg13_lv_nmos w=0.3u l=2u
XMAP1 VG VREP VX VSS sg13_lv_nmos w=0.3u l=2u
XMAP2 VG VREP VX VSS sg13_lv_nmos w=0.3u l=2u
XMAP3 VG VREP VX VSS sg13_lv_nmos w=0.3u l=2u
XMAM0 VM VM VDD VDD sg13_lv_pmos w=1u l=2u
XMAM1 VM VM VDD VDD sg13_lv_pmos w=1u l=2u
XMAM2 VM VM VDD VDD sg13_lv_pmos w=1u l=2u
XMAM3 VM VM VDD VDD sg13_lv_pmos w=1u l=2u
XMAO0 VG VM VDD VDD sg13_lv_pmos w=1u l=2u
XMAO1 VG VM VDD VDD sg13_lv_pmos w=1u l=2u
XMAO2 VG VM VDD VDD sg13_lv_pmos w=1u l=2u
XMAO3 VG VM VDD VDD sg13_lv_pmos w=1u l=2u
XMAB VX VBN VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XMAS VX VDD VSS VSS sg13_lv_nmos w=0.15u l=4u
XMO0 VBN VG VDD VDD sg13_lv_pmos w=1u l=0.5u
XMO1 VBN VG VDD VDD sg13_lv_pmos w=1u l=0.5u
XMO2 VBN VG VDD VDD sg13_lv_pmos w=1u l=0.5u
XMO3 VBN VG VDD VDD sg13_lv_pmos w=1u l=0.5u
XMD0 VBN VBN VSS VSS sg13_lv_nmos w=1u l=0.5u
XRZ VG VC VDD rhigh w=0.5u l=2u
XMC0 VDD VC VDD VDD sg13_lv_pmos w=1u l=4u
XMC1 VDD VC VDD VDD sg13_lv_pmos w=1u l=4u
XMC2 VDD VC VDD VDD sg13_lv_pmos w=1u l=4u
XMC3 VDD VC VDD VDD sg13_lv_pmos w=1u l=4u
.ends
