* bias bench: epb_bias_1 with one transmitter on VBN, operating point
* written by epb (python3 -m epb.benches decks), do not edit
* signoff or epb.benches supply the models, .temp, .param vdd and the cells

vbias vdd_bias 0 {vdd}
vtx vdd_tx 0 {vdd}
XB vbn vdd_bias 0 epb_bias_1
XT yp yn vdd_tx vbn vdd_tx 0 epb_cmos2cml_1
.nodeset v(vbn)=0.5
.option noopiter

* replica branch read through a copy of the replica's switch and tail on VBN
vsense sense 0 {vdd*0.7}
Xsense_switch sense vdd_tx sense_tail 0 sg13_lv_nmos w=0.2u l=0.13u
Xsense0 sense_tail vbn 0 0 sg13_lv_nmos w=1u l=0.5u
Xsense1 sense_tail vbn 0 0 sg13_lv_nmos w=1u l=0.5u
Xsense2 sense_tail vbn 0 0 sg13_lv_nmos w=1u l=0.5u

.control
op
let vbn_v = v(vbn)
let branch_ua = -1e6 * i(vsense)
let total_ua = -1e6 * i(vbias)
let tail_ua = -1e6 * i(vtx)
echo "vbn_v = $&vbn_v"
echo "branch_ua = $&branch_ua"
echo "total_ua = $&total_ua"
echo "tail_ua = $&tail_ua"
.endc

.end
