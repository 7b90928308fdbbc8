* rx bench: epb_cml2cmos_1 with epb_bias_1 from ideal CML sources, static states, 1010, runs of 20 and PRBS7 at 2 Gb/s
* written by epb (python3 -m epb.benches decks), do not edit
* signoff or epb.benches supply the models, .temp, .param vdd and the cells

* .param swing is the single-ended swing; each wire sits between vdd and vdd - swing
.param swing=0.5

* supplies; the tails return through vsst
vrx vdd_rx 0 {vdd}
vsst vsst 0 0
vbias vdd_bias 0 {vdd}
vchain vdd_chain 0 {vdd}

* one source gives the difference AP - AN, at +swing for a 1 and -swing for a 0
vcm cm 0 {vdd-swing/2}
vdiff diff 0 dc 0 pwl(0 {-swing} 3.9750n {-swing} 4.0250n {swing} 4.4750n {swing} 4.5250n {-swing} 4.9750n {-swing} 5.0250n {swing} 5.4750n {swing} 5.5250n {-swing} 5.9750n {-swing} 6.0250n {swing} 6.4750n {swing} 6.5250n {-swing} 6.9750n {-swing} 7.0250n {swing} 7.4750n {swing} 7.5250n {-swing} 7.9750n {-swing} 8.0250n {swing} 8.4750n {swing} 8.5250n {-swing} 8.9750n {-swing} 9.0250n {swing} 9.4750n {swing} 9.5250n {-swing} 9.9750n {-swing} 10.0250n {swing} 10.4750n {swing} 10.5250n {-swing} 10.9750n {-swing} 11.0250n {swing} 11.4750n {swing} 11.5250n {-swing} 11.9750n {-swing} 12.0250n {swing} 21.9750n {swing} 22.0250n {-swing} 34.9750n {-swing} 35.0250n {swing} 35.4750n {swing} 35.5250n {-swing} 37.9750n {-swing} 38.0250n {swing} 38.9750n {swing} 39.0250n {-swing} 40.9750n {-swing} 41.0250n {swing} 41.4750n {swing} 41.5250n {-swing} 41.9750n {-swing} 42.0250n {swing} 42.4750n {swing} 42.5250n {-swing} 43.9750n {-swing} 44.0250n {swing} 45.9750n {swing} 46.0250n {-swing} 46.9750n {-swing} 47.0250n {swing} 47.4750n {swing} 47.5250n {-swing} 48.9750n {-swing} 49.0250n {swing} 49.4750n {swing} 49.5250n {-swing} 49.9750n {-swing} 50.0250n {swing} 50.9750n {swing} 51.0250n {-swing} 51.9750n {-swing} 52.0250n {swing} 53.4750n {swing} 53.5250n {-swing} 53.9750n {-swing} 54.0250n {swing} 54.4750n {swing} 54.5250n {-swing} 54.9750n {-swing} 55.0250n {swing} 55.4750n {swing} 55.5250n {-swing} 56.4750n {-swing} 56.5250n {swing} 58.9750n {swing} 59.0250n {-swing} 59.4750n {-swing} 59.5250n {swing} 59.9750n {swing} 60.0250n {-swing} 61.9750n {-swing} 62.0250n {swing} 63.4750n {swing} 63.5250n {-swing} 64.9750n {-swing} 65.0250n {swing} 65.4750n {swing} 65.5250n {-swing} 66.4750n {-swing} 66.5250n {swing} 66.9750n {swing} 67.0250n {-swing} 67.9750n {-swing} 68.0250n {swing} 68.9750n {swing} 69.0250n {-swing} 69.4750n {-swing} 69.5250n {swing} 70.4750n {swing} 70.5250n {-swing} 70.9750n {-swing} 71.0250n {swing} 71.4750n {swing} 71.5250n {-swing} 71.9750n {-swing} 72.0250n {swing} 72.9750n {swing} 73.0250n {-swing} 73.4750n {-swing} 73.5250n {swing} 75.4750n {swing} 75.5250n {-swing} 75.9750n {-swing} 76.0250n {swing} 76.9750n {swing} 77.0250n {-swing} 78.4750n {-swing} 78.5250n {swing} 79.4750n {swing} 79.5250n {-swing} 79.9750n {-swing} 80.0250n {swing} 80.4750n {swing} 80.5250n {-swing} 81.4750n {-swing} 81.5250n {swing} 81.9750n {swing} 82.0250n {-swing} 82.4750n {-swing} 82.5250n {swing} 83.9750n {swing} 84.0250n {-swing} 84.4750n {-swing} 84.5250n {swing} 85.9750n {swing} 86.0250n {-swing} 86.9750n {-swing} 87.0250n {swing} 87.9750n {swing} 88.0250n {-swing} 88.9750n {-swing} 89.0250n {swing} 89.4750n {swing} 89.5250n {-swing} 89.9750n {-swing} 90.0250n {swing} 90.4750n {swing} 90.5250n {-swing} 90.9750n {-swing} 91.0250n {swing} 91.4750n {swing} 91.5250n {-swing} 91.9750n {-swing} 92.0250n {swing} 95.4750n {swing} 95.5250n {-swing})
eap ap cm diff 0 0.5
ean an cm diff 0 -0.5

XB vbn vdd_bias 0 epb_bias_1
XR y ap an vbn vdd_rx 0 vsst epb_cml2cmos_1
.nodeset v(vbn)=0.5
.option noopiter

* the effort study's chain into the load
cw0 y 0 2f
Xc0_0 c1 y vdd_chain 0 epb_inv_8
cw1 c1 0 5f
Xc1_0 rx_y c1 vdd_chain 0 epb_inv_16
Xc1_1 rx_y c1 vdd_chain 0 epb_inv_4
cload rx_y 0 150f

.control
set wr_singlescale
set wr_vecnames
op
let swing_v = 2 * (v(vdd_rx) - v(cm))
set swing_high = $&swing_v
let swing_low_v = -swing_v
set swing_low = $&swing_low_v
let y_balanced_v = v(y)
let tail_balanced_ua = 1e6 * i(vsst)
echo "y_balanced_v = $&y_balanced_v"
echo "tail_balanced_ua = $&tail_balanced_ua"
echo "epb_state balanced"
show n : vds vdss ids
alter vdiff dc = $swing_high
op
let y_high_v = v(y)
let tail_high_ua = 1e6 * i(vsst)
echo "y_high_v = $&y_high_v"
echo "tail_high_ua = $&tail_high_ua"
echo "epb_state high"
show n : vds vdss ids
alter vdiff dc = $swing_low
op
let y_low_v = v(y)
let tail_low_ua = 1e6 * i(vsst)
echo "y_low_v = $&y_low_v"
echo "tail_low_ua = $&tail_low_ua"
echo "epb_state low"
show n : vds vdss ids
tran 2p 98.000n 0 15p
wrdata rx_wave.txt v(ap) v(an) v(y) v(rx_y)
.endc

.end
