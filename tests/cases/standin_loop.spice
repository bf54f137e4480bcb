* stand-in tia with a two-pole loop from sense through out to in
.subckt tia in sense vref out ibias vdd vss
rbias ibias vss 100k

* inverting stage into out, which carries the bench's cload
g1 out vss sense vref 10u
r1 out vss 10meg
c1 out vss 0.9p

* stage back into in, which carries the bench's cin and rsrc
g2 vss in out vss 30u
r2 in vref 200k
c2 in vss 0.8p
rsense sense vref 200k
.ends tia
