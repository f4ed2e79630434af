* rf2_trim resistance over every code

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param supply=1.2
.param vcm={0.4533*supply}

.include ../../build/netlist/slice.spice

* supply and code
vdd vdd 0 {supply}
vss vss 0 0
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0

* both ends at VCM, 5 mV of test drop
va a 0 {vcm}
vb b 0 {vcm+5m}
xtrim a b d0 d1 d2 d3 vdd vss rf2_trim

.control
set num_threads=1
let vdd_level = @vdd[dc]
let codes = vector(16)
let rf2 = vector(16)
let code = 0
while code < 16

  * apply the code
  alter vd0 dc = (code % 2)*vdd_level
  alter vd1 dc = (floor(code/2) % 2)*vdd_level
  alter vd2 dc = (floor(code/4) % 2)*vdd_level
  alter vd3 dc = (floor(code/8) % 2)*vdd_level

  * read the resistance
  op
  let rf2_ohm = -5m/i(vb)
  let const.rf2[const.code] = rf2_ohm
  echo "code $&const.code: rf2_ohm = $&rf2_ohm"
  let code = code + 1
end

* steps and monotonicity
let step_min = 100
let step_max = 0
let monotonic = 1
let k = 1
while k < 16
  let step_pct = 100*(rf2[k-1] - rf2[k])/rf2[k-1]
  if step_pct < step_min
    let step_min = step_pct
  end
  if step_pct > step_max
    let step_max = step_pct
  end
  if step_pct <= 0
    let monotonic = 0
  end
  let k = k + 1
end
let rf2_code8_ohm = rf2[8]
let range_low_pct = 100*(rf2[15]/rf2[8] - 1)
let range_high_pct = 100*(rf2[0]/rf2[8] - 1)
let step_min_pct = step_min
let step_max_pct = step_max
print rf2_code8_ohm range_low_pct range_high_pct step_min_pct step_max_pct monotonic

* error of each switch at code 15, in LSB steps: 2^k times its share of its branch
alter vd0 dc = vdd_level
alter vd1 dc = vdd_level
alter vd2 dc = vdd_level
alter vd3 dc = vdd_level
op
let switch0_lsb = 1*(v(xtrim.t0) - v(a))/(v(b) - v(xtrim.t0))
let switch1_lsb = 2*(v(xtrim.t1) - v(a))/(v(b) - v(xtrim.t1))
let switch2_lsb = 4*(v(xtrim.t2) - v(a))/(v(b) - v(xtrim.t2))
let switch3_lsb = 8*(v(xtrim.t3) - v(a))/(v(b) - v(xtrim.t3))
print switch0_lsb switch1_lsb switch2_lsb switch3_lsb
.endc

.end
