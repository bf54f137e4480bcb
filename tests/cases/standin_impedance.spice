* stand-in tia with a resistive input that peaks at 100 kHz and a 33 kOhm transimpedance behind a 2 MHz pole
.subckt tia in sense vref out ibias vdd vss
rbias ibias vss 100k

* 10 uH and 253.3 nF resonate at 100 kHz
rseries in tank 20
rtank tank hold 45
ltank tank hold 10u
ctank tank hold 253.3029591n
vhold hold vref 0

bzt drive vss v = 0.8 + 33k * i(vhold)
rout drive out 10k
cout out vss 7.9p
.ends tia
