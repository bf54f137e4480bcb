* stand-in tia with a cubic transimpedance behind a 159 kHz pole
.subckt tia in sense vref out ibias vdd vss
rbias ibias vss 100k
vhold in vref 0
bcubic cubic vss v = 0.6 + 32k * i(vhold) - 4.2666667e13 * i(vhold) * i(vhold) * i(vhold)
rfilter cubic out 10k
cfilter out vss 99.9p
.ends tia
