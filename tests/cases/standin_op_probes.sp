* transistors of the op stand-in, read by device probes
.include cells/tia_bias.spice

vdd vdd 0 {vdd}
vref vref 0 {vref_v}
iref vdd ibias {ibias_a}
xdut in in vref out ibias vdd 0 tia

.control
op
let vds_n = @n.xdut.xmn.nsg13_lv_nmos[vds]
let vdss_n = @n.xdut.xmn.nsg13_lv_nmos[vdss]
let vds_p = @n.xdut.xmp.nsg13_lv_pmos[vds]
let vdss_p = @n.xdut.xmp.nsg13_lv_pmos[vdss]
let vds_swap = @n.xdut.xmswap.nsg13_lv_pmos[vds]
let vdss_swap = @n.xdut.xmswap.nsg13_lv_pmos[vdss]
let vd_minus_vs_swap = v(xdut.well) - v(xdut.sourceswap)
print vds_n vdss_n vds_p vdss_p vds_swap vdss_swap vd_minus_vs_swap
.endc
.end
