* tia supply current, bias branch currents and output level
.include cells/tia_bias.spice

vdd vdd 0 {vdd}
vref vref 0 {vref_v}
iref vdd ibias {ibias_a}
xdut in in vref out ibias vdd 0 tia
cin in 0 {cin}
cout out 0 {cload}

* copy of R across the same voltage, a second reading of its current. it has a
* source of its own, so that i(vdd) stays the cell's
vrref rref_top 0 {vdd}
xrref rref_top rref_bottom 0 tia_rref
erref rref_bottom 0 out 0 1

.control
op
let idd_ua = -i(vdd) * 1e6
let out_v = v(out)
let m8_ua = @n.xdut.xm8.nsg13_lv_nmos[ids] * 1e6
let m9_ua = @n.xdut.xm9.nsg13_lv_nmos[ids] * 1e6
let bleed_ua = @n.xdut.xm13.nsg13_lv_pmos[ids] * 1e6
* out has only R and the bleed above it and m2 below it
let r_ua = @n.xdut.xm2.nsg13_lv_nmos[ids] * 1e6 - bleed_ua
let r_copy_ua = -i(vrref) * 1e6
* m9's drain against m8's, which is VGS8
let m9_below_m8_mv = (@n.xdut.xm8.nsg13_lv_nmos[vds] - @n.xdut.xm9.nsg13_lv_nmos[vds]) * 1e3
print idd_ua out_v m8_ua m9_ua bleed_ua r_ua r_copy_ua m9_below_m8_mv
.endc
.end
