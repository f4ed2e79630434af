mixer switch resistance with G0 held on

* corner: tt, 1.2 V, 27 C
* Swap the three .lib sections, .temp and vdd to run another corner. VCM and VG follow vdd.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
.param vcm={vdd/2}
.param vg={vcm + 0.3}
.param k=0.85
.param gon={vg + 0.75*k*vdd}
.param goff={vg - 0.25*k*vdd}
.param vtest=20m

.include ../../build/netlist/mixer.spice

Vss vss 0 0

* gates held through a bench resistance
Vgon gon 0 {gon}
Vgoff goff 0 {goff}
Rg0 gon g0 1k
Rg1 goff g1 1k
Rg2 goff g2 1k
Rg3 goff g3 1k

* floating 100 ohm source with a small DC test voltage
Vrf rfa rfb dc {vtest}
Rsp rfa rfp 50
Rsn rfb rfn 50

* TIA virtual ground stand-in
Vcm cm 0 {vcm}
Rbip bbip cm 120
Rbin bbin cm 120
Rbqp bbqp cm 120
Rbqn bbqn cm 120

Xmix rfp rfn g0 g1 g2 g3 bbip bbin bbqp bbqn vss mixer

.control
set num_threads=1
echo "operating point with G0 at the planned on-level"
op
let itest = -i(Vrf)
let rsw_p = (v(rfp) - v(bbip))/itest
let rsw_n = (v(bbin) - v(rfn))/itest
let rf_cm_mv = ((v(rfp) + v(rfn))/2 - v(cm))*1e3
print v(g0) v(g1) rsw_p rsw_n rf_cm_mv

echo "sweeping the G0 level"
dc Vgon 1.5 2.0 0.05
let rsw = (v(rfp) - v(bbip))/(-i(Vrf))
print rsw

echo "operating point with every switch off"
alter Vgon dc=$&goff
op
let rf_cm_off_mv = ((v(rfp) + v(rfn))/2 - v(cm))*1e3
print rf_cm_off_mv
.endc
.end
