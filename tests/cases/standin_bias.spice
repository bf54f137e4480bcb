* stand-in bench sources for the bench tests
.param vref_v=0.3 ibias_a=4u
.param cin=0.2p cload=0.1p

.subckt tia_rref top bottom vss
r top bottom 32k
.ends tia_rref
