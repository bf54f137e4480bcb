* tia supply current against the sum of its branch currents
.include cells/tia_bias.spice

vdd vdd 0 {vdd}
vref vref 0 {vref_v}
iref vdd ibias {ibias_a}
xdut in in vref out ibias vdd 0 tia
cin in 0 {cin}
cout out 0 {cload}

.control
op
let idd_ua = -i(vdd) * 1e6
* everything from vdd goes through m10, m7, m12, m2 or the reference
let m2 = @n.xdut.xm2.nsg13_lv_nmos[ids]
let m7 = @n.xdut.xm7.nsg13_lv_pmos[ids]
let m10 = @n.xdut.xm10.nsg13_lv_pmos[ids]
let m12 = @n.xdut.xm12.nsg13_lv_pmos[ids]
let branches_ua = (m2 + m7 + m10 + m12 + @iref[current]) * 1e6
let m1_ua = @n.xdut.xm1.nsg13_lv_nmos[ids] * 1e6
let m2_ua = m2 * 1e6
print idd_ua branches_ua m1_ua m2_ua
.endc
.end
