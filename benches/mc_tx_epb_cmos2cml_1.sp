* tx bench under MOS and resistor mismatch, with the mismatch sentinels
* written by epb (python3 -m epb.benches decks), do not edit
* signoff or epb.benches supply the models, .temp, .param vdd and the cells

* supplies; the transmitter's own source reads its tail current
vtx vdd_tx 0 {vdd}
vbias vdd_bias 0 {vdd}
vdrv vdd_drv 0 {vdd}

* data through a leaf inverter, so A has a real edge
vdata d 0 pwl(0 {vdd} 3.9850n {vdd} 4.0150n 0 4.4850n 0 4.5150n {vdd} 4.9850n {vdd} 5.0150n 0 5.4850n 0 5.5150n {vdd} 5.9850n {vdd} 6.0150n 0 6.4850n 0 6.5150n {vdd} 6.9850n {vdd} 7.0150n 0 7.4850n 0 7.5150n {vdd} 7.9850n {vdd} 8.0150n 0 8.4850n 0 8.5150n {vdd} 8.9850n {vdd} 9.0150n 0 9.4850n 0 9.5150n {vdd} 9.9850n {vdd} 10.0150n 0 10.4850n 0 10.5150n {vdd} 10.9850n {vdd} 11.0150n 0 11.4850n 0 11.5150n {vdd} 11.9850n {vdd} 12.0150n 0 21.9850n 0 22.0150n {vdd} 34.9850n {vdd} 35.0150n 0 35.4850n 0 35.5150n {vdd} 37.9850n {vdd} 38.0150n 0 38.9850n 0 39.0150n {vdd} 40.9850n {vdd} 41.0150n 0 41.4850n 0 41.5150n {vdd} 41.9850n {vdd} 42.0150n 0 42.4850n 0 42.5150n {vdd} 43.9850n {vdd} 44.0150n 0 45.9850n 0 46.0150n {vdd} 46.9850n {vdd} 47.0150n 0 47.4850n 0 47.5150n {vdd} 48.9850n {vdd} 49.0150n 0 49.4850n 0 49.5150n {vdd} 49.9850n {vdd} 50.0150n 0 50.9850n 0 51.0150n {vdd} 51.9850n {vdd} 52.0150n 0 53.4850n 0 53.5150n {vdd} 53.9850n {vdd} 54.0150n 0 54.4850n 0 54.5150n {vdd} 54.9850n {vdd} 55.0150n 0 55.4850n 0 55.5150n {vdd} 56.4850n {vdd} 56.5150n 0 58.9850n 0 59.0150n {vdd} 59.4850n {vdd} 59.5150n 0 59.9850n 0 60.0150n {vdd} 61.9850n {vdd} 62.0150n 0 63.4850n 0 63.5150n {vdd} 64.9850n {vdd} 65.0150n 0 65.4850n 0 65.5150n {vdd} 66.4850n {vdd} 66.5150n 0 66.9850n 0 67.0150n {vdd} 67.9850n {vdd} 68.0150n 0 68.9850n 0 69.0150n {vdd} 69.4850n {vdd} 69.5150n 0 70.4850n 0 70.5150n {vdd} 70.9850n {vdd} 71.0150n 0 71.4850n 0 71.5150n {vdd} 71.9850n {vdd} 72.0150n 0 72.9850n 0 73.0150n {vdd} 73.4850n {vdd} 73.5150n 0 75.4850n 0 75.5150n {vdd} 75.9850n {vdd} 76.0150n 0 76.9850n 0 77.0150n {vdd} 78.4850n {vdd} 78.5150n 0 79.4850n 0 79.5150n {vdd} 79.9850n {vdd} 80.0150n 0 80.4850n 0 80.5150n {vdd} 81.4850n {vdd} 81.5150n 0 81.9850n 0 82.0150n {vdd} 82.4850n {vdd} 82.5150n 0 83.9850n 0 84.0150n {vdd} 84.4850n {vdd} 84.5150n 0 85.9850n 0 86.0150n {vdd} 86.9850n {vdd} 87.0150n 0 87.9850n 0 88.0150n {vdd} 88.9850n {vdd} 89.0150n 0 89.4850n 0 89.5150n {vdd} 89.9850n {vdd} 90.0150n 0 90.4850n 0 90.5150n {vdd} 90.9850n {vdd} 91.0150n 0 91.4850n 0 91.5150n {vdd} 91.9850n {vdd} 92.0150n 0 95.4850n 0 95.5150n {vdd})
Xdrv a d vdd_drv 0 epb_inv_2

XB vbn vdd_bias 0 epb_bias_1
XT yp yn a vbn vdd_tx 0 epb_cmos2cml_1
.nodeset v(vbn)=0.5
.option noopiter

* wire and a stand-in for the receiver's input on each output
cwp yp 0 40f
cwn yn 0 40f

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
tran 2p 96.000n 0 10p
meas tran itx_high avg i(vtx) from=21.000n to=22.000n
let tail_high_ua = -1e6 * itx_high
echo "tail_ua = $&tail_high_ua"
meas tran itx_low avg i(vtx) from=31.000n to=32.000n
let tail_low_ua = -1e6 * itx_low
echo "tail_ua = $&tail_low_ua"
meas tran vbn_end find v(vbn) at=32.000n
let vbn_v = vbn_end
echo "vbn_v = $&vbn_v"
wrdata tx_wave.txt v(a) v(yp) v(yn)
meas tran sn_dv find v(sn0) at=1n
meas tran sn_dv1 find v(sn1) at=1n
meas tran sr_dv find v(sr0) at=1n
meas tran sr_dv1 find v(sr1) at=1n
let sentinel_mv = 1e3 * (sn_dv - sn_dv1)
let sentinel_res_mv = 1e3 * (sr_dv - sr_dv1)
echo "sentinel_mv = $&sentinel_mv"
echo "sentinel_res_mv = $&sentinel_res_mv"
.endc

.end