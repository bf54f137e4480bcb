* tia operating point
.include cells/tia_bias.spice

vdd vdd 0 {vdd}
vref vref 0 {vref_v}
iref vdd ibias {ibias_a}
xdut in in vref out ibias vdd 0 tia
cin in 0 {cin}
cout out 0 {cload}

.control
op
* iref hangs on vdd, so i(vdd) carries the reference current too
let idd_ua = -i(vdd) * 1e6
let out_minus_in_mv = (v(out) - v(in)) * 1e3
print idd_ua out_minus_in_mv
* read by sat_margin.py, because extracted devices carry other names
show n : vds vdss vgs
.endc
.end
