* tia_main loop gain and operating point

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param supply=1.2

.include ../../build/netlist/tia_main.spice

* tia_main with a Tian probe between the op-amp output and its loads
* Keep this copy equal to xschem/tia_main.sch, because the probe cannot sit inside the cell.
.subckt tia_main_probed BB AMP OUT VDD VSS
xamp INM AMP VDD VSS opamp3
XRB BB INM VSS rppd w=4e-6 l=1.6e-6 m=1 b=0
XRF1 OUT INM VSS rppd w=2e-6 l=10.0e-6 m=1 b=0
XCF1 OUT INM cap_cmim w=28.28e-6 l=28.28e-6 m=1
XCW1 INM VSS cparasitic C=20f
XCW2 OUT VSS cparasitic C=30f
.ends

* supply
vdd vdd 0 {supply}
vss vss 0 0

* mixer side of BB: RES back to a floating source, CN and the LNTA input
res bb src 120
csrc src 0 1
xcn bb vss cap_cmim w=81.65e-6 l=81.65e-6 m=1
clnta bb 0 0.5p

xtia bb amp out vdd vss tia_main_probed
vprobe out amp dc 0 ac 1
iprobe 0 amp dc 0 ac 0

* combiner branch, the other branch returns to the other path's output (AC ground)
xrc1 out cmb vss rppd w=2e-6 l=2.84e-6 m=1 b=0
ccmb cmb 0 0.5p
xrc2 cmb other vss rppd w=2e-6 l=2.84e-6 m=1 b=0
cother other 0 1

.control
set num_threads=1

* operating point
op
let idd_ma = -i(vdd)*1000
let vout_v = v(out)
let vcm_v = v(xtia.inm)
print idd_ma vout_v vcm_v

* voltage injection, then current injection
ac dec 50 1e5 2e10
let vamp = v(amp)
let vload = v(out)
let vin = v(xtia.inm)
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 50 1e5 2e10

* Middlebrook loop gain from both injections
let tv = -ac1.vamp/ac1.vload
let iload = -i(vprobe)
let ti = (1-iload)/iload
let t = (tv*ti-1)/(tv+ti+2)
let t_db = db(t)
let t_deg = 180/pi*cph(t)
let beta_db = db(ac1.vin/ac1.vload)
let amp_db = t_db - beta_db

* margins at the last crossing, gain figures at 30 MHz
meas ac ugf_hz when t_db=0 fall=last
meas ac phase_deg find t_deg when t_db=0 fall=last
meas ac loop_30m_db find t_db at=30e6
meas ac amp_30m_db find amp_db at=30e6
let pm_deg = 180 + phase_deg
print pm_deg
.endc

.end
