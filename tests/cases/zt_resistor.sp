* tia transimpedance against its feedback resistor alone
.include cells/tia_bias.spice

vdd vdd 0 {vdd}
vref vref 0 {vref_v}
iref vdd ibias {ibias_a}
xdut in in vref out ibias vdd 0 tia
cin in 0 {cin}
cout out 0 {cload}
vsource source 0 {vref_v}
rsource in source 100k
itest 0 in dc 0 ac 1

* a copy of r from the design point, at the standing drop it carries in the cell
vdrop top 0 {vdd}
xrref top bottom 0 tia_rref
vbottom bottom 0 {vdd - 0.4}

.control
op
let r_kohm = 0.4 / i(vbottom) / 1000
let drop_v = v(vdd) - v(out)
print r_kohm drop_v
ac lin 1 1k 1k
let zt_kohm = real(v(out)) / 1000
print zt_kohm
.endc
.end
