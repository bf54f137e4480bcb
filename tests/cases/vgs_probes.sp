* tia gate-source voltage of m2 from a device probe, schematic only
.include cells/tia_bias.spice

vdd vdd 0 {vdd}
vref vref 0 {vref_v}
iref vdd ibias {ibias_a}
xdut in in vref out ibias vdd 0 tia
cin in 0 {cin}
cout out 0 {cload}

.control
op
let vgs_m2 = @n.xdut.xm2.nsg13_lv_nmos[vgs] * 1e3
print vgs_m2
.endc
.end
