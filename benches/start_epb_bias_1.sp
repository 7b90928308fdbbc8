* bias loop: VDD ramped from 0 in 10 us, every node from 0
* written by epb (python3 -m epb.benches decks), do not edit
* signoff or epb.benches supply the models, .temp, .param vdd and the cells

vdd vdd 0 pwl(0 0 10u {vdd})
XB vbn vdd 0 epb_bias_1
.nodeset v(vbn)=0.5
.option noopiter

* real VBN load: a transmitter with A high and the receiver's VBL finger
XT yp yn vdd vbn vdd 0 epb_cmos2cml_1
cwp yp 0 30f
cwn yn 0 30f
Xvbl vbl vbn 0 0 sg13_lv_nmos w=1u l=0.5u
rvbl vdd vbl 20k

.control
set wr_singlescale
set wr_vecnames
tran 1n 14u 0 5n uic
let swing = v(yp) - v(yn)
wrdata start_wave.txt v(vbn) swing v(vdd)
.endc

.end
