* tia transimpedance at 10 uA peak against small signal
.include cells/tia_bias.spice

vdd vdd 0 {vdd}
vref vref 0 {vref_v}
iref vdd ibias {ibias_a}
xdut in in vref out ibias vdd 0 tia
cin in 0 {cin}
cout out 0 {cload}
vsource source 0 {vref_v}
rsource in source 100k
isignal 0 in dc 0 ac 1 sin(0 10u 100k)

.control
ac lin 1 100k 100k
let zt_small = mag(v(out))

tran 10n 60u 0 10n
linearize v(out)

* fundamental over the last four periods, on the uniform 10 ns grid
let w = 2 * pi * 100k
let first = 2000
let final = 5999
let sine = v(out) * sin(w * time)
let cosine = v(out) * cos(w * time)
let a = 2 * mean(sine[first,final])
let b = 2 * mean(cosine[first,final])
let zt_10ua_db = db(sqrt(a^2 + b^2) / 10u / ac1.zt_small)
print zt_10ua_db
.endc
.end
