* tia branch currents and headroom at the operating point
.include cells/tia_bias.spice

vdd vdd 0 {vdd}
vref vref 0 {vref_v}
iref vdd ibias {ibias_a}
xdut in in vref out ibias vdd 0 tia
cin in 0 {cin}
cout out 0 {cload}

vrref vdd rref_top dc 0
xrref rref_top rref_bottom 0 tia_rref
vrref_bottom rref_bottom 0 dc 0.6

.control
op
let r_kohm = (v(vdd) - 0.6) / i(vrref) / 1000
let ir_ua = (v(vdd) - v(out)) / r_kohm * 1e3
let im1_ua = @n.xdut.xm1.nsg13_lv_nmos[ids] * 1e6
let im8_ua = @n.xdut.xm8.nsg13_lv_nmos[ids] * 1e6
let im9_ua = @n.xdut.xm9.nsg13_lv_nmos[ids] * 1e6
let im13_ua = -@n.xdut.xm13.nsg13_lv_pmos[ids] * 1e6
let im10_ua = -@n.xdut.xm10.nsg13_lv_pmos[ids] * 1e6
let im2_ua = @n.xdut.xm2.nsg13_lv_nmos[ids] * 1e6
let m1_ratio = im1_ua / im8_ua / 6
let m13_ratio = im13_ua / im10_ua / 3
let vout_mv = v(out) * 1e3
let out_minus_in_mv = (v(out) - v(in)) * 1e3
print r_kohm ir_ua im1_ua im8_ua im9_ua im13_ua im10_ua im2_ua m1_ratio m13_ratio vout_mv out_minus_in_mv
show n : vds vdss vgs
.endc
.end
