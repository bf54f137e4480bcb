* tia input-referred noise by device and source
.include cells/tia_bias.spice

vdd vdd 0 {vdd}
vref vref 0 {vref_v}
iref vdd ibias {ibias_a}
xdut in in vref out ibias vdd 0 tia
cin in 0 {cin}
cout out 0 {cload}
vsource source 0 {vref_v}
rsource in source 100k
isignal 0 in dc 0 ac 1

.control
set filetype=ascii
* the last argument keeps every noise source's spectrum in noise1
noise v(out) isignal dec 200 1k 1meg 1
setplot noise1
write spectra.raw all
setplot noise2
let in_rms_na = inoise_total * 1e9
print in_rms_na
.endc
.end
