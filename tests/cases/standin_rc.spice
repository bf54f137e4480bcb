* stand-in tia whose output follows vdd through one rc pole
.subckt tia in sense vref out ibias vdd vss
rbias ibias vss 100k
rhold in vref 50
rsettle vdd out {rsettle}
csettle out vss 99.9p
.ends tia
