* stand-in tia with a known supply current and output level, and kit transistors on fixed voltages
.subckt tia in sense vref out ibias vdd vss
rsupply vdd vss 40k
rbias ibias vss 100k
rhold in vref 50
eout out vss vdd vss 0.7

* transistors on their own sources, so that they draw nothing from vdd
vwell well vss 1.2
vgaten gaten vss 0.45
vgatep gatep vss 0.75
vdrainn drainn vss 0.5
vdrainp drainp vss 0.7
vsourceswap sourceswap vss 0.95
xmn drainn gaten vss vss sg13_lv_nmos w=1u l=1u ng=1
xmp drainp gatep well well sg13_lv_pmos w=1u l=1u ng=1
* drain on the well and source below it
xmswap well gatep sourceswap well sg13_lv_pmos w=1u l=1u ng=1
.ends tia
