* stand-in tia with the thesis loop: one pair drives the m2 gate, and cc runs from that gate to in
.subckt tia_pair inm inp tail out vdd vss
xm3 mirror inm tail vdd sg13_lv_pmos w=10u l=0.5u ng=2
xm4 out inp tail vdd sg13_lv_pmos w=10u l=0.5u ng=2
xm5 mirror mirror vss vss sg13_lv_nmos w=3u l=1u ng=3
xm6 out mirror vss vss sg13_lv_nmos w=3u l=1u ng=3
.ends tia_pair

.subckt tia in sense vref out ibias vdd vss
xm1 in nbias vss vss sg13_lv_nmos w=8.2u l=4u ng=2
xm2 out x in vss sg13_lv_nmos w=20u l=0.3u ng=4
xm7 tail pbias vdd vdd sg13_lv_pmos w=19.8u l=3u ng=2
xm8 nbias nbias vss vss sg13_lv_nmos w=2.75u l=4u ng=1
xm16 ibias ibias nbias vss sg13_lv_nmos w=7.7u l=2u ng=1
xm9 pbias nbias vss vss sg13_lv_nmos w=2.75u l=4u ng=1
xm10 pbias pbias vdd vdd sg13_lv_pmos w=9.9u l=3u ng=1
* sense on the output side, so the single stage inverts
xpair vref sense tail x vdd vss tia_pair
xr_0 vdd r_1 vss rppd w=0.5u l=15.48u
xr_1 r_1 r_2 vss rppd w=0.5u l=15.48u
xr_2 r_2 r_3 vss rppd w=0.5u l=15.48u
xr_3 r_3 out vss rppd w=0.5u l=15.48u
xcc x in cap_cmim w=10u l=10u
* one stage has no second, so g2 is x, joined by a zero-volt source for the bench's probe
vstage g2 x 0
.ends tia
