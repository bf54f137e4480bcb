* tia gate-source voltages from device probes, schematic only, for the signed-off cell (no bleed)
.include cells/tia_bias.spice

vdd vdd 0 {vdd}
vref vref 0 {vref_v}
iref vdd ibias {ibias_a}
xdut in in vref out ibias vdd 0 tia
cin in 0 {cin}
cout out 0 {cload}

.control
op
* the device's own reading, pmos printed positive
let vgs_m1 = @n.xdut.xm1.nsg13_lv_nmos[vgs] * 1e3
let vgs_m2 = @n.xdut.xm2.nsg13_lv_nmos[vgs] * 1e3
let vgs_m7 = @n.xdut.xm7.nsg13_lv_pmos[vgs] * 1e3
let vgs_m8 = @n.xdut.xm8.nsg13_lv_nmos[vgs] * 1e3
let vgs_m16 = @n.xdut.xm16.nsg13_lv_nmos[vgs] * 1e3
let vgs_m9 = @n.xdut.xm9.nsg13_lv_nmos[vgs] * 1e3
let vgs_m10 = @n.xdut.xm10.nsg13_lv_pmos[vgs] * 1e3
let vgs_m11 = @n.xdut.xm11.nsg13_lv_nmos[vgs] * 1e3
let vgs_m12 = @n.xdut.xm12.nsg13_lv_pmos[vgs] * 1e3
let vgs_m15 = @n.xdut.xm15.nsg13_lv_nmos[vgs] * 1e3
let vgs_m3 = @n.xdut.xpair.xm3.nsg13_lv_pmos[vgs] * 1e3
let vgs_m4 = @n.xdut.xpair.xm4.nsg13_lv_pmos[vgs] * 1e3
let vgs_m5 = @n.xdut.xpair.xm5.nsg13_lv_nmos[vgs] * 1e3
let vgs_m6 = @n.xdut.xpair.xm6.nsg13_lv_nmos[vgs] * 1e3
print vgs_m1 vgs_m2 vgs_m7 vgs_m8 vgs_m16 vgs_m9 vgs_m10 vgs_m11
print vgs_m12 vgs_m15 vgs_m3 vgs_m4 vgs_m5 vgs_m6
.endc
.end
