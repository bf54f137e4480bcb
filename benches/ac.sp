* tia input impedance and transimpedance
.include cells/tia_bias.spice

vdd vdd 0 {vdd}
vref vref 0 {vref_v}

* input impedance, source disconnected
iref_rin vdd ibias_rin {ibias_a}
xrin in_rin in_rin vref out_rin ibias_rin vdd 0 tia
cin_rin in_rin 0 {cin}
cout_rin out_rin 0 {cload}
itest_rin 0 in_rin dc 0 ac 1

* transimpedance, 100 kOhm source held at vref
iref_zt vdd ibias_zt {ibias_a}
xzt in_zt in_zt vref out_zt ibias_zt vdd 0 tia
cin_zt in_zt 0 {cin}
cout_zt out_zt 0 {cload}
vsource source 0 {vref_v}
rsource in_zt source 100k
itest_zt 0 in_zt dc 0 ac 1

* copy of the load resistor, for R at this corner
vrref vdd rref_top dc 0
xrref rref_top rref_bottom 0 tia_rref
vrref_bottom rref_bottom 0 dc 0.6

.control
op
let r_kohm = (v(vdd) - 0.6) / i(vrref) / 1000
ac dec 50 1k 1meg
let last = length(frequency) - 1
let rin_max_ohm = vecmax(mag(v(in_rin)))
* real part at 1 kHz, so that an inverted output reads negative
let zt_kohm = real(v(out_zt)[0]) / 1000
let zt_flat_db = db(v(out_zt)[last] / v(out_zt)[0])
let zt_error_pct = (zt_kohm / op1.r_kohm - 1) * 100
print rin_max_ohm zt_kohm zt_flat_db zt_error_pct
.endc
.end
