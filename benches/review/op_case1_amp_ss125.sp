* receiver five-transistor amplifier headroom, gates at settled preamplifier levels, ss 1.08 V 125 C
.lib cornerMOSlv.lib mos_ss
.temp 125

* supply and inputs
* Gate levels are the preamplifier outputs from op_case1_preamp_ss125.sp at this corner.
vdd vdd 0 1.08
vap ap 0 0.982
van an 0 0.344

* bias
* The ideal source stands in for the bias cell and is set for a 41 uA tail at this corner.
* The nodeset keeps the diode off a false operating point.
ibias vdd vbn 10.25u
XD1 vbn vbn 0 0 sg13_lv_nmos w=1u l=0.5u
XD2 vbn vbn 0 0 sg13_lv_nmos w=1u l=0.5u
.nodeset v(vbn)=0.45

* tail
XT1 tail vbn 0 0 sg13_lv_nmos w=1u l=0.5u
XT2 tail vbn 0 0 sg13_lv_nmos w=1u l=0.5u
XT3 tail vbn 0 0 sg13_lv_nmos w=1u l=0.5u
XT4 tail vbn 0 0 sg13_lv_nmos w=1u l=0.5u
XT5 tail vbn 0 0 sg13_lv_nmos w=1u l=0.5u
XT6 tail vbn 0 0 sg13_lv_nmos w=1u l=0.5u
XT7 tail vbn 0 0 sg13_lv_nmos w=1u l=0.5u
XT8 tail vbn 0 0 sg13_lv_nmos w=1u l=0.5u

* input pair, mirror side on AP
XA1 mir ap tail 0 sg13_lv_nmos w=1u l=0.26u
XA2 mir ap tail 0 sg13_lv_nmos w=1u l=0.26u
XA3 mir ap tail 0 sg13_lv_nmos w=1u l=0.26u
XA4 mir ap tail 0 sg13_lv_nmos w=1u l=0.26u
XB1 y an tail 0 sg13_lv_nmos w=1u l=0.26u
XB2 y an tail 0 sg13_lv_nmos w=1u l=0.26u
XB3 y an tail 0 sg13_lv_nmos w=1u l=0.26u
XB4 y an tail 0 sg13_lv_nmos w=1u l=0.26u

* mirror
XM1 mir mir vdd vdd sg13_lv_pmos w=1u l=0.26u
XM2 mir mir vdd vdd sg13_lv_pmos w=1u l=0.26u
XM3 mir mir vdd vdd sg13_lv_pmos w=1u l=0.26u
XM4 mir mir vdd vdd sg13_lv_pmos w=1u l=0.26u
XM5 mir mir vdd vdd sg13_lv_pmos w=1u l=0.26u
XM6 mir mir vdd vdd sg13_lv_pmos w=1u l=0.26u
XM7 mir mir vdd vdd sg13_lv_pmos w=1u l=0.26u
XM8 mir mir vdd vdd sg13_lv_pmos w=1u l=0.26u
XO1 y mir vdd vdd sg13_lv_pmos w=1u l=0.26u
XO2 y mir vdd vdd sg13_lv_pmos w=1u l=0.26u
XO3 y mir vdd vdd sg13_lv_pmos w=1u l=0.26u
XO4 y mir vdd vdd sg13_lv_pmos w=1u l=0.26u
XO5 y mir vdd vdd sg13_lv_pmos w=1u l=0.26u
XO6 y mir vdd vdd sg13_lv_pmos w=1u l=0.26u
XO7 y mir vdd vdd sg13_lv_pmos w=1u l=0.26u
XO8 y mir vdd vdd sg13_lv_pmos w=1u l=0.26u

.control
* switched state (AP high), then both gates at the balanced preamplifier output
compose ap_levels values 0.982 0.837
compose an_levels values 0.344 0.837
let k = 0
while k < 2
  alter vap dc = ap_levels[k]
  alter van dc = an_levels[k]
  op

  let tail_ua = 8e6 * @n.xt1.nsg13_lv_nmos[ids]
  let pair_vds = @n.xa1.nsg13_lv_nmos[vds]
  let pair_vgs = @n.xa1.nsg13_lv_nmos[vgs]
  let pair_vth = @n.xa1.nsg13_lv_nmos[vth]
  let pair_vdss = @n.xa1.nsg13_lv_nmos[vdss]
  let pair_vov = pair_vgs - pair_vth
  let pair_margin = pair_vds - pair_vdss - 0.05
  let pair_margin_vov = pair_vds - pair_vov - 0.05
  let mirror_vsg = v(vdd) - v(mir)
  let tail_vds = @n.xt1.nsg13_lv_nmos[vds]
  let tail_vdss = @n.xt1.nsg13_lv_nmos[vdss]
  let tail_vov = @n.xt1.nsg13_lv_nmos[vgs] - @n.xt1.nsg13_lv_nmos[vth]
  let tail_margin = tail_vds - tail_vdss - 0.05

  echo "nodes ap $&v(ap) an $&v(an) mir $&v(mir) y $&v(y) tail $&v(tail) vbn $&v(vbn)"
  echo "tail_ua $&tail_ua mirror_vsg $&mirror_vsg"
  echo "xa1 vds $&pair_vds vgs $&pair_vgs source $&v(tail) vth $&pair_vth vdss $&pair_vdss vgs-vth $&pair_vov"
  echo "xa1 margin_vdss $&pair_margin margin_vov $&pair_margin_vov"
  echo "xt1 vds $&tail_vds vdss $&tail_vdss vgs-vth $&tail_vov margin $&tail_margin"
  let k = k + 1
end
.endc

.end
