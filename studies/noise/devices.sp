* tia operating point of the input sink m1 and the bleed m13
.include cells/tia_bias.spice

vdd vdd 0 {vdd}
vref vref 0 {vref_v}
iref vdd ibias {ibias_a}
xdut in in vref out ibias vdd 0 tia
cin in 0 {cin}
cout out 0 {cload}

.control
op
let m1_gm_us = @n.xdut.xm1.nsg13_lv_nmos[gm] * 1e6
let m1_id_ua = @n.xdut.xm1.nsg13_lv_nmos[ids] * 1e6
let m1_margin_mv = (@n.xdut.xm1.nsg13_lv_nmos[vds] - @n.xdut.xm1.nsg13_lv_nmos[vdss]) * 1e3
let m13_gm_us = @n.xdut.xm13.nsg13_lv_pmos[gm] * 1e6
let m13_id_ua = abs(@n.xdut.xm13.nsg13_lv_pmos[ids]) * 1e6
let m13_margin_mv = (abs(@n.xdut.xm13.nsg13_lv_pmos[vds]) - abs(@n.xdut.xm13.nsg13_lv_pmos[vdss])) * 1e3
print m1_gm_us m1_id_ua m1_margin_mv m13_gm_us m13_id_ua m13_margin_mv
.endc
.end
