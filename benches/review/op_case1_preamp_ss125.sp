* receiver preamplifier headroom, conducting gate at VDD, ss 1.08 V 125 C
.lib cornerMOSlv.lib mos_ss
.temp 125

* supply and inputs
vdd vdd 0 1.08
vinp inp 0 1.08
vinn inn 0 0.58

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

* input pair
XP1 outn inp tail 0 sg13_lv_nmos w=1u l=0.13u
XP2 outn inp tail 0 sg13_lv_nmos w=1u l=0.13u
XN1 outp inn tail 0 sg13_lv_nmos w=1u l=0.13u
XN2 outp inn tail 0 sg13_lv_nmos w=1u l=0.13u

* loads and level shift
* The shared device is 1.2 um so that it drops about 100 mV at 41 uA.
XLP outp 0 top vdd sg13_lv_pmos w=0.5u l=0.13u
XLN outn 0 top vdd sg13_lv_pmos w=0.5u l=0.13u
XSH top 0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u

.control
* switched state first, then both gates at the common mode
compose inp_levels values 1.08 0.83
compose inn_levels values 0.58 0.83
let k = 0
while k < 2
  alter vinp dc = inp_levels[k]
  alter vinn dc = inn_levels[k]
  op

  let tail_ua = 8e6 * @n.xt1.nsg13_lv_nmos[ids]
  let pair_vds = @n.xp1.nsg13_lv_nmos[vds]
  let pair_vgs = @n.xp1.nsg13_lv_nmos[vgs]
  let pair_vth = @n.xp1.nsg13_lv_nmos[vth]
  let pair_vdss = @n.xp1.nsg13_lv_nmos[vdss]
  let pair_vov = pair_vgs - pair_vth
  let pair_margin = pair_vds - pair_vdss - 0.05
  let pair_margin_vov = pair_vds - pair_vov - 0.05
  let tail_vds = @n.xt1.nsg13_lv_nmos[vds]
  let tail_vdss = @n.xt1.nsg13_lv_nmos[vdss]
  let tail_vov = @n.xt1.nsg13_lv_nmos[vgs] - @n.xt1.nsg13_lv_nmos[vth]
  let tail_margin = tail_vds - tail_vdss - 0.05
  let shift = v(vdd) - v(top)
  let swing = v(outp) - v(outn)

  echo "nodes inp $&v(inp) inn $&v(inn) top $&v(top) outp $&v(outp) outn $&v(outn) tail $&v(tail) vbn $&v(vbn)"
  echo "tail_ua $&tail_ua shift $&shift swing $&swing"
  echo "xp1 vds $&pair_vds vgs $&pair_vgs source $&v(tail) vth $&pair_vth vdss $&pair_vdss vgs-vth $&pair_vov"
  echo "xp1 margin_vdss $&pair_margin margin_vov $&pair_margin_vov"
  echo "xt1 vds $&tail_vds vdss $&tail_vdss vgs-vth $&tail_vov margin $&tail_margin"
  let k = k + 1
end
.endc

.end
