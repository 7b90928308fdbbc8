* transmitter swing on a 1010 pattern at 2 Gb/s, tt 1.2 V 25 C
.lib cornerMOSlv.lib mos_tt
.temp 25
.param supply=1.2

* supplies
* The bias cell has its own source, so the core source reads the tail current alone.
vdd vdd 0 {supply}
vddbias vddbias 0 {supply}

* gate drives
* Both gates hold for 20 ns (A high), then toggle as 1010 with 500 ps bits and 30 ps edges.
va atrue 0 pulse({supply} 0 20n 30p 30p 470p 1n)
vab acomp 0 pulse(0 {supply} 20n 30p 30p 470p 1n)

* bias cell
XB1 b1 0 vddbias vddbias sg13_lv_pmos w=0.5u l=0.13u
XB2 b2 0 b1 vddbias sg13_lv_pmos w=0.5u l=0.13u
XB3 b3 0 b2 vddbias sg13_lv_pmos w=0.5u l=0.13u
XB4 b4 0 b3 vddbias sg13_lv_pmos w=0.5u l=0.13u
XB5 vbn 0 b4 vddbias sg13_lv_pmos w=0.5u l=0.13u
XD1 vbn vbn 0 0 sg13_lv_nmos w=1u l=0.5u
XD2 vbn vbn 0 0 sg13_lv_nmos w=1u l=0.5u
.nodeset v(vbn)=0.5

* tail
XT1 tail vbn 0 0 sg13_lv_nmos w=1u l=0.5u
XT2 tail vbn 0 0 sg13_lv_nmos w=1u l=0.5u
XT3 tail vbn 0 0 sg13_lv_nmos w=1u l=0.5u
XT4 tail vbn 0 0 sg13_lv_nmos w=1u l=0.5u
XT5 tail vbn 0 0 sg13_lv_nmos w=1u l=0.5u
XT6 tail vbn 0 0 sg13_lv_nmos w=1u l=0.5u
XT7 tail vbn 0 0 sg13_lv_nmos w=1u l=0.5u
XT8 tail vbn 0 0 sg13_lv_nmos w=1u l=0.5u

* pair and loads
XP1 yn atrue tail 0 sg13_lv_nmos w=1u l=0.13u
XP2 yn atrue tail 0 sg13_lv_nmos w=1u l=0.13u
XN1 yp acomp tail 0 sg13_lv_nmos w=1u l=0.13u
XN2 yp acomp tail 0 sg13_lv_nmos w=1u l=0.13u
XLP yp 0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XLN yn 0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* wire and receiver input on each output
cwirep yp 0 30f
cwiren yn 0 30f
crxp yp 0 10f
crxn yn 0 10f

.control
tran 1p 35n 0 2p

* static levels at the end of the hold
meas tran yp_static find v(yp) at=19.9n
meas tran yn_static find v(yn) at=19.9n
meas tran core_current find i(vdd) at=19.9n
meas tran bias_current find i(vddbias) at=19.9n
let static_swing_mv = 1e3 * (yp_static - yn_static)
let tail_ua = -1e6 * core_current
let branch_ua = -1e6 * bias_current

* first edge after the hold, time to 63 % of the step
meas tran supply_level find v(vdd) at=1n
let half_supply = 0.5 * supply_level
let yn_target = yn_static + 0.632 * (yp_static - yn_static)
let yp_target = yp_static - 0.632 * (yp_static - yn_static)
meas tran yn_rise_63 trig v(atrue) val=$&half_supply fall=1 targ v(yn) val=$&yn_target rise=1
meas tran yp_fall_63 trig v(atrue) val=$&half_supply fall=1 targ v(yp) val=$&yp_target fall=1

* steady 1010, bits 13 to 30
meas tran yp_max max v(yp) from=26n to=35n
meas tran yp_min min v(yp) from=26n to=35n
meas tran yn_max max v(yn) from=26n to=35n
meas tran yn_min min v(yn) from=26n to=35n
let yp_pp_mv = 1e3 * (yp_max - yp_min)
let yn_pp_mv = 1e3 * (yn_max - yn_min)

* levels just before the last two edges
* The peaks above include the feedthrough of the ideal gate edges through the pair's gate-drain
* capacitance, so the wire levels at the end of a bit are read as well.
meas tran yp_low_end find v(yp) at=33.495n
meas tran yn_high_end find v(yn) at=33.495n
meas tran yp_high_end find v(yp) at=33.995n
meas tran yn_low_end find v(yn) at=33.995n
let bit_end_swing_a_low_mv = 1e3 * (yn_high_end - yp_low_end)
let bit_end_swing_a_high_mv = 1e3 * (yp_high_end - yn_low_end)

* first-order estimate from the static figures and 40 fF
let load_kohm = static_swing_mv / tail_ua
let tau_ps = load_kohm * 40
let hand_pp_mv = static_swing_mv * tanh(500 / (2 * tau_ps))

echo "static swing_mv $&static_swing_mv tail_ua $&tail_ua branch_ua $&branch_ua"
echo "static yp $&yp_static yn $&yn_static"
echo "first edge yn_rise_63 $&yn_rise_63 yp_fall_63 $&yp_fall_63"
echo "1010 yp_pp_mv $&yp_pp_mv yp_min $&yp_min yp_max $&yp_max"
echo "1010 yn_pp_mv $&yn_pp_mv yn_min $&yn_min yn_max $&yn_max"
echo "1010 bit_end_swing_mv $&bit_end_swing_a_low_mv $&bit_end_swing_a_high_mv"
echo "hand load_kohm $&load_kohm tau_ps $&tau_ps pp_mv $&hand_pp_mv"
.endc

.end
