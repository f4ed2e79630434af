* tia_aux loop gain over every RF2 code

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param supply=1.2

.include ../../build/netlist/tia_aux.spice

* tia_aux with a Tian probe between the op-amp output and its loads
* Keep this copy equal to xschem/tia_aux.sch, because the probe cannot sit inside the cell.
.subckt tia_aux_probed IN AMP OUT D0 D1 D2 D3 VDD VSS
xamp IN AMP VDD VSS opamp3
xrf2 IN OUT D0 D1 D2 D3 VDD VSS rf2_trim
XCF2 OUT IN cap_cmim w=15.7e-6 l=15.7e-6 m=1
XCW1 IN VSS cparasitic C=15f
XCW2 OUT VSS cparasitic C=30f
.ends

* supply and code
vdd vdd 0 {supply}
vdd2 vdd2 0 {supply}
vss vss 0 0
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0

* copy 1 takes the voltage injection, copy 2 the current injection
* LNTA output stand-in, from lnta_gm.spice at tt
rlnta in src 1.5k
csrc src 0 1
clnta in 0 0.9p
xtia in amp out d0 d1 d2 d3 vdd vss tia_aux_probed
vprobe out amp dc 0 ac 1
xrc1 out cmb vss rppd w=2e-6 l=2.84e-6 m=1 b=0
ccmb cmb 0 0.5p
xrc2 cmb other vss rppd w=2e-6 l=2.84e-6 m=1 b=0
cother other 0 1

rlnta2 in2 src2 1.5k
csrc2 src2 0 1
clnta2 in2 0 0.9p
xtia2 in2 amp2 out2 d0 d1 d2 d3 vdd2 vss tia_aux_probed
vprobe2 out2 amp2 dc 0
iprobe2 0 amp2 dc 0 ac 1
xrc12 out2 cmb2 vss rppd w=2e-6 l=2.84e-6 m=1 b=0
ccmb2 cmb2 0 0.5p
xrc22 cmb2 other2 vss rppd w=2e-6 l=2.84e-6 m=1 b=0
cother2 other2 0 1

.control
set num_threads=1
let vdd_level = @vdd[dc]
let pm_min = 1000
let code = 0
while code < 16

  * apply the code
  let b0 = code % 2
  let b1 = floor(code/2) % 2
  let b2 = floor(code/4) % 2
  let b3 = floor(code/8) % 2
  alter vd0 dc = b0*vdd_level
  alter vd1 dc = b1*vdd_level
  alter vd2 dc = b2*vdd_level
  alter vd3 dc = b3*vdd_level

  * operating point
  op
  let idd_ma = -i(vdd)*1000
  let vout_v = v(out)
  echo "code $&code: idd_ma = $&idd_ma vout_v = $&vout_v"

  * both injections in one run
  ac dec 50 1e5 2e10

  * Middlebrook loop gain from both injections
  let tv = -v(amp)/v(out)
  let iload = -i(vprobe2)
  let ti = (1-iload)/iload
  let t = (tv*ti-1)/(tv+ti+2)
  let t_db = db(t)
  let t_deg = 180/pi*cph(t)
  meas ac ugf_hz when t_db=0 fall=last
  meas ac phase_deg find t_deg when t_db=0 fall=last
  let pm_deg = 180 + phase_deg
  echo "code $&code: pm_deg = $&pm_deg ugf_hz = $&ugf_hz"
  if pm_deg < pm_min
    let pm_min = pm_deg
  end
  let code = code + 1
end
let pm_min_deg = pm_min
print pm_min_deg
.endc

.end
