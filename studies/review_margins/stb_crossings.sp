* tia loop gain crossings by the probe of benches/stb.sp
.include cells/tia_bias.spice

vdd vdd 0 {vdd}
vref vref 0 {vref_v}
iref vdd ibias {ibias_a}
xdut in sense vref out ibias vdd 0 tia
cin in 0 {cin}
cout out 0 {cload}
vsource source 0 {vref_v}
rsource in source {rsrc}

* probe, with sense on the plus side of vprobe
vprobe sense in dc 0 ac 1
iprobe 0 in dc 0 ac 0

.control
* voltage injection gives the voltage return ratio tv and current injection the
* current return ratio ti. either alone misses the loading on one side of the
* break, and middlebrook's (tv*ti - 1)/(tv + ti + 2) is the loop gain with both.
ac dec 40 1k 10g
let tv = -v(in) / v(sense)

alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 1k 10g
let ip = -i(vprobe)
let ti = (1 - ip) / ip

let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let t_db = db(t)
let t_deg = 180 / pi * cph(t)

* first 0 dB crossing, interpolated in log frequency
let k = 1
let hit = 0
if t_db[0] lt 0
  let k = length(t_db)
end
while k lt length(t_db)
  if t_db[k-1] ge 0 & t_db[k] lt 0
    let hit = k
    let k = length(t_db)
  end
  let k = k + 1
end

* no crossing, or too little gain at 1 kHz, leaves both figures out
if hit gt 0
  let f = ln(real(frequency))
  let share = t_db[hit-1] / (t_db[hit-1] - t_db[hit])
  let ugf_mhz = exp(f[hit-1] + share * (f[hit] - f[hit-1])) / 1e6
  let pm_deg = 180 + t_deg[hit-1] + share * (t_deg[hit] - t_deg[hit-1])
  print pm_deg ugf_mhz
else
  echo no 0 dB crossing of the loop gain
end

* every 0 dB crossing, up and down
let crossings = 0
let k = 1
while k lt length(t_db)
  if (t_db[k-1] ge 0 & t_db[k] lt 0) | (t_db[k-1] lt 0 & t_db[k] ge 0)
    let crossings = crossings + 1
  end
  let k = k + 1
end
print crossings
.endc
.end
