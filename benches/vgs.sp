* tia gate-source voltages
.include cells/tia_bias.spice

vdd vdd 0 {vdd}
vref vref 0 {vref_v}
iref vdd ibias {ibias_a}
xdut in in vref out ibias vdd 0 tia
cin in 0 {cin}
cout out 0 {cload}

.control
op

* node voltages only, because extracted devices carry other names
* vss is ground, so an nmos on vss reads its gate alone
let vgs_m1 = v(xdut.nbias) * 1e3
let vgs_m2 = (v(xdut.g2) - v(in)) * 1e3
let vgs_m5 = v(xdut.xpair.mirror) * 1e3
let vgs_m6 = v(xdut.xpair.mirror) * 1e3
let vgs_m8 = v(xdut.nbias) * 1e3
let vgs_m9 = v(xdut.nbias) * 1e3
let vgs_m11 = v(xdut.x) * 1e3
let vgs_m15 = (v(ibias) - v(xdut.ncas)) * 1e3
let vgs_m16 = (v(ibias) - v(xdut.nbias)) * 1e3

* pmos read source minus gate, and the pair sees sense as in
let vgs_m3 = (v(xdut.tail) - v(in)) * 1e3
let vgs_m4 = (v(xdut.tail) - v(vref)) * 1e3
let vgs_m7 = (v(vdd) - v(xdut.pbias)) * 1e3
let vgs_m10 = (v(vdd) - v(xdut.pbias)) * 1e3
let vgs_m12 = (v(vdd) - v(xdut.pbias)) * 1e3
let vgs_m13 = (v(vdd) - v(xdut.pbias)) * 1e3

print vgs_m1 vgs_m2 vgs_m3 vgs_m4 vgs_m5 vgs_m6 vgs_m7 vgs_m8
print vgs_m9 vgs_m10 vgs_m11 vgs_m12 vgs_m13 vgs_m15 vgs_m16
.endc
.end
