* stand-in tia whose only noise is a 25 kOhm resistor on the input
.subckt tia in sense vref out ibias vdd vss
rbias ibias vss 100k
rnoise in vref 25k
eout out vss in vref 10
.ends tia
