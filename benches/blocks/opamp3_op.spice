* opamp3 self-biased operating point

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param supply=1.2

.include ../../build/netlist/slice.spice

vdd vdd 0 {supply}
vss vss 0 0

* close the loop at DC through RF1, as in tia_main
xamp in out vdd vss opamp3
xrf out in vss rppd w=2e-6 l=10.0e-6 m=1 b=0

.control
set num_threads=1
op
let vcm_v = v(in)
let vout_v = v(out)
let n1_v = v(xamp.n1)
let n2_v = v(xamp.n2)
let idd_ma = -i(vdd)*1000
let power_mw = idd_ma*@vdd[dc]
print vcm_v vout_v n1_v n2_v idd_ma power_mw
.endc

.end
