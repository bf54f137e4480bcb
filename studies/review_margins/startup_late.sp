* tia start-up with the bias reference and vref arriving after the supply
.include cells/tia_bias.spice
.param ramp=1u bias_delay=0 vref_delay=0

vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vref vref 0 dc {vref_v} pwl(0 0 {vref_delay} 0 {vref_delay + ramp} {vref_v})
iref vdd ibias dc {ibias_a} pwl(0 0 {bias_delay} 0 {bias_delay + ramp} {ibias_a})
xdut in in vref out ibias vdd 0 tia
cin in 0 {cin}
cout out 0 {cload}

.control
op
let out_op = v(out)
let in_op = v(in)
tran 10n 40u 0 20n
let last = length(v(out)) - 1
let out_error_mv = (v(out)[last] - op1.out_op) * 1e3
let in_error_mv = (v(in)[last] - op1.in_op) * 1e3
let settled = abs(v(out)[last] - op1.out_op) lt 10m
print out_error_mv in_error_mv settled
.endc
.end
