* standing current through the load resistor that leaves out 0.1 V above the input node
.include cells/tia_bias.spice
.param headroom=0.1

vdd vdd 0 {vdd}
vtop vdd top dc 0
xr top bottom 0 tia_rref
iload bottom 0 dc 0
vfloor floor 0 {vref_v + headroom}

.control
dc iload 0 40u 0.05u
let above = v(bottom) - v(floor)
meas dc i_at_floor when above=0
let i_bound_ua = i_at_floor * 1e6
print i_bound_ua
.endc
.end
