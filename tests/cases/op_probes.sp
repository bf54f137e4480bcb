* tia saturation margins from direct device probes, schematic only
.include cells/tia_bias.spice

vdd vdd 0 {vdd}
vref vref 0 {vref_v}
iref vdd ibias {ibias_a}
xdut in in vref out ibias vdd 0 tia
cin in 0 {cin}
cout out 0 {cload}

.control
op
* diodes m8, m10, m16 and the pair's m5 are left out, as in sat_margin.py
let m_xm1 = @n.xdut.xm1.nsg13_lv_nmos[vds] - @n.xdut.xm1.nsg13_lv_nmos[vdss]
let m_xm2 = @n.xdut.xm2.nsg13_lv_nmos[vds] - @n.xdut.xm2.nsg13_lv_nmos[vdss]
let m_xm9 = @n.xdut.xm9.nsg13_lv_nmos[vds] - @n.xdut.xm9.nsg13_lv_nmos[vdss]
let m_xm11 = @n.xdut.xm11.nsg13_lv_nmos[vds] - @n.xdut.xm11.nsg13_lv_nmos[vdss]
let m_xm15 = @n.xdut.xm15.nsg13_lv_nmos[vds] - @n.xdut.xm15.nsg13_lv_nmos[vdss]
let m_xpair_xm6 = @n.xdut.xpair.xm6.nsg13_lv_nmos[vds] - @n.xdut.xpair.xm6.nsg13_lv_nmos[vdss]
let m_xm7 = abs(@n.xdut.xm7.nsg13_lv_pmos[vds]) - abs(@n.xdut.xm7.nsg13_lv_pmos[vdss])
let m_xm12 = abs(@n.xdut.xm12.nsg13_lv_pmos[vds]) - abs(@n.xdut.xm12.nsg13_lv_pmos[vdss])
let m_xpair_xm3 = abs(@n.xdut.xpair.xm3.nsg13_lv_pmos[vds]) - abs(@n.xdut.xpair.xm3.nsg13_lv_pmos[vdss])
let m_xpair_xm4 = abs(@n.xdut.xpair.xm4.nsg13_lv_pmos[vds]) - abs(@n.xdut.xpair.xm4.nsg13_lv_pmos[vdss])
let probe_margin_mv = min(min(min(min(min(min(min(min(min(m_xm1, m_xm2), m_xm9), m_xm11), m_xm15), m_xpair_xm6), m_xm7), m_xm12), m_xpair_xm3), m_xpair_xm4) * 1e3
print probe_margin_mv
.endc
.end
