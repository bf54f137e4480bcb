* tia start-up from a 1 us supply and bias ramp
.include cells/tia_bias.spice

* dc values for the operating point, ramps for the transient
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vref vref 0 dc {vref_v} pwl(0 0 1u {vref_v})
iref vdd ibias dc {ibias_a} pwl(0 0 1u {ibias_a})
xdut in in vref out ibias vdd 0 tia
cin in 0 {cin}
cout out 0 {cload}

.control
op
let out_op = v(out)
tran 10n 20u 0 20n
let settled = abs(v(out)[length(v(out)) - 1] - op1.out_op) lt 10m
print settled
.endc
.end
