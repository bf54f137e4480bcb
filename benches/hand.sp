* tia small-signal figures for the hand prediction: device gm and gds, pair gain, rin at 1 kHz and 1 MHz, loop pole
.include cells/tia_bias.spice
.param rsrc=1k

vdd vdd 0 {vdd}
vref vref 0 {vref_v}

* loop broken between in and sense by tian's probe, source held at vref
iref vdd ibias {ibias_a}
xdut in sense vref out ibias vdd 0 tia
cin in 0 {cin}
cout out 0 {cload}
vsource source 0 {vref_v}
rsource in source {rsrc}
vprobe sense in dc 0 ac 1
iprobe 0 in dc 0 ac 0

* input impedance with the loop closed and the source open, on a supply of its own
vdd_rin vdd_rin 0 {vdd}
iref_rin vdd_rin ibias_rin {ibias_a}
xrin in_rin in_rin vref out_rin ibias_rin vdd_rin 0 tia
cin_rin in_rin 0 {cin}
cout_rin out_rin 0 {cload}
itest_rin 0 in_rin dc 0 ac 1

.control
op
* iref hangs on vdd, so i(vdd) carries the reference current too
let idd_ua = -i(vdd) * 1e6
print idd_ua
* to a file of its own, because ngspice interleaves its notes on stderr with the log
show n : gm gds ids vds vgs cgs cgd cgsol cgdol cgg cjd > op_table.txt

ac dec 40 1 10g
let tv = -v(in) / v(sense)
* the pair's differential input is sense against vref, and x is its output
let pair = v(xdut.x) / (v(sense) - v(vref))
let second = v(xdut.g2) / v(xdut.x)

alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 1 10g
let ip = -i(vprobe)
let ti = (1 - ip) / ip
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let t_mag = mag(t)

* first fall of the loop gain 3 dB below its value at 1 Hz, interpolated in log frequency
let corner = t_mag[0] / sqrt(2)
let k = 1
let hit = 0
while k lt length(t_mag)
  if t_mag[k-1] ge corner & t_mag[k] lt corner
    let hit = k
    let k = length(t_mag)
  end
  let k = k + 1
end
if hit gt 0
  let f = ln(real(frequency))
  let share = (t_mag[hit-1] - corner) / (t_mag[hit-1] - t_mag[hit])
  let pole_hz = exp(f[hit-1] + share * (f[hit] - f[hit-1]))
  let loop_gain = t_mag[0]
  let pair_gain = mag(ac1.pair[0])
  let second_gain = mag(ac1.second[0])
  meas ac rin_1k_ohm find vm(in_rin) at=1k
  meas ac rin_1m_ohm find vm(in_rin) at=1meg
  print pole_hz loop_gain pair_gain second_gain
else
  echo no 3 dB fall of the loop gain
end
.endc
.end
