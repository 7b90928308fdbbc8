* rx bench under MOS and resistor mismatch: epb_cml2cmos_1 with epb_bias_1, static states, 1010 and PRBS7 at 2 Gb/s, mismatch sentinels and the input offset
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
vdiff diff 0 dc 0 pwl(0 {-swing} 3.9750n {-swing} 4.0250n {swing} 4.4750n {swing} 4.5250n {-swing} 4.9750n {-swing} 5.0250n {swing} 5.4750n {swing} 5.5250n {-swing} 5.9750n {-swing} 6.0250n {swing} 6.4750n {swing} 6.5250n {-swing} 6.9750n {-swing} 7.0250n {swing} 7.4750n {swing} 7.5250n {-swing} 7.9750n {-swing} 8.0250n {swing} 8.4750n {swing} 8.5250n {-swing} 8.9750n {-swing} 9.0250n {swing} 9.4750n {swing} 9.5250n {-swing} 9.9750n {-swing} 10.0250n {swing} 10.4750n {swing} 10.5250n {-swing} 10.9750n {-swing} 11.0250n {swing} 11.4750n {swing} 11.5250n {-swing} 14.9750n {-swing} 15.0250n {swing} 15.4750n {swing} 15.5250n {-swing} 17.9750n {-swing} 18.0250n {swing} 18.9750n {swing} 19.0250n {-swing} 20.9750n {-swing} 21.0250n {swing} 21.4750n {swing} 21.5250n {-swing} 21.9750n {-swing} 22.0250n {swing} 22.4750n {swing} 22.5250n {-swing} 23.9750n {-swing} 24.0250n {swing} 25.9750n {swing} 26.0250n {-swing} 26.9750n {-swing} 27.0250n {swing} 27.4750n {swing} 27.5250n {-swing} 28.9750n {-swing} 29.0250n {swing} 29.4750n {swing} 29.5250n {-swing} 29.9750n {-swing} 30.0250n {swing} 30.9750n {swing} 31.0250n {-swing} 31.9750n {-swing} 32.0250n {swing} 33.4750n {swing} 33.5250n {-swing} 33.9750n {-swing} 34.0250n {swing} 34.4750n {swing} 34.5250n {-swing} 34.9750n {-swing} 35.0250n {swing} 35.4750n {swing} 35.5250n {-swing} 36.4750n {-swing} 36.5250n {swing} 38.9750n {swing} 39.0250n {-swing} 39.4750n {-swing} 39.5250n {swing} 39.9750n {swing} 40.0250n {-swing} 41.9750n {-swing} 42.0250n {swing} 43.4750n {swing} 43.5250n {-swing} 44.9750n {-swing} 45.0250n {swing} 45.4750n {swing} 45.5250n {-swing} 46.4750n {-swing} 46.5250n {swing} 46.9750n {swing} 47.0250n {-swing} 47.9750n {-swing} 48.0250n {swing} 48.9750n {swing} 49.0250n {-swing} 49.4750n {-swing} 49.5250n {swing} 50.4750n {swing} 50.5250n {-swing} 50.9750n {-swing} 51.0250n {swing} 51.4750n {swing} 51.5250n {-swing} 51.9750n {-swing} 52.0250n {swing} 52.9750n {swing} 53.0250n {-swing} 53.4750n {-swing} 53.5250n {swing} 55.4750n {swing} 55.5250n {-swing} 55.9750n {-swing} 56.0250n {swing} 56.9750n {swing} 57.0250n {-swing} 58.4750n {-swing} 58.5250n {swing} 59.4750n {swing} 59.5250n {-swing} 59.9750n {-swing} 60.0250n {swing} 60.4750n {swing} 60.5250n {-swing} 61.4750n {-swing} 61.5250n {swing} 61.9750n {swing} 62.0250n {-swing} 62.4750n {-swing} 62.5250n {swing} 63.9750n {swing} 64.0250n {-swing} 64.4750n {-swing} 64.5250n {swing} 65.9750n {swing} 66.0250n {-swing} 66.9750n {-swing} 67.0250n {swing} 67.9750n {swing} 68.0250n {-swing} 68.9750n {-swing} 69.0250n {swing} 69.4750n {swing} 69.5250n {-swing} 69.9750n {-swing} 70.0250n {swing} 70.4750n {swing} 70.5250n {-swing} 70.9750n {-swing} 71.0250n {swing} 71.4750n {swing} 71.5250n {-swing} 71.9750n {-swing} 72.0250n {swing} 75.4750n {swing} 75.5250n {-swing})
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

* mismatch sections; signoff and epb.benches put in those of the corner
.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ_mismatch

* mismatch sentinels
vsen vdd_sen 0 {vdd}
isn0 vdd_sen sn0 10u
isn1 vdd_sen sn1 10u
Xsn0 sn0 sn0 0 0 sg13_lv_nmos w=1u l=0.13u
Xsn1 sn1 sn1 0 0 sg13_lv_nmos w=1u l=0.13u
isr0 vdd_sen sr0 20u
isr1 vdd_sen sr1 20u
Xsr0 sr0 0 0 rppd w=0.5u l=10u
Xsr1 sr1 0 0 rppd w=0.5u l=10u
.nodeset v(sn0)=0.5 v(sn1)=0.5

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
tran 2p 78.000n 0 20p
wrdata rx_wave.txt v(ap) v(an) v(y) v(rx_y)
meas tran sn_dv find v(sn0) at=1n
meas tran sn_dv1 find v(sn1) at=1n
meas tran sr_dv find v(sr0) at=1n
meas tran sr_dv1 find v(sr1) at=1n
let sentinel_mv = 1e3 * (sn_dv - sn_dv1)
let sentinel_res_mv = 1e3 * (sr_dv - sr_dv1)
echo "sentinel_mv = $&sentinel_mv"
echo "sentinel_res_mv = $&sentinel_res_mv"
op
let half_v = 0.5 * v(vdd_rx)
set half = $&half_v
dc vdiff -0.1 0.1 0.004
meas dc vos_up_coarse find v(diff) when v(y)=$half
let vos_up_from = vos_up_coarse - 0.004
let vos_up_to = vos_up_coarse + 0.004
set vos_up_from = $&vos_up_from
set vos_up_to = $&vos_up_to
dc vdiff $vos_up_from $vos_up_to 0.00025
meas dc vos_up find v(diff) when v(y)=$half
set vos_up = $&vos_up
dc vdiff 0.1 -0.1 -0.004
meas dc vos_down_coarse find v(diff) when v(y)=$half
let vos_down_from = vos_down_coarse + 0.004
let vos_down_to = vos_down_coarse - 0.004
set vos_down_from = $&vos_down_from
set vos_down_to = $&vos_down_to
dc vdiff $vos_down_from $vos_down_to -0.00025
meas dc vos_down find v(diff) when v(y)=$half
set vos_down = $&vos_down
let input_offset_mv = 500 * ($vos_up + $vos_down)
let hysteresis_mv = 1000 * ($vos_up - $vos_down)
echo "input_offset_mv = $&input_offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
.endc

.end
