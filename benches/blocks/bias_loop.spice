* bias operating point and common-mode loop gain
.include ../../build/netlist/bias.spice
.include ../../build/netlist/slice.spice

* corner: tt (ss_cold: mos_ss res_wcs cap_wcs, vdd 1.08, -40 C; ff_cold: mos_ff res_bcs cap_bcs, vdd 1.32, -40 C)
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2

* separate supplies, to read the bias power alone
vddb vddb 0 {vdd}
vdda vdd 0 {vdd}
vss vss 0 0

xbias vbn vbp vg su auxipb auxinb auxqpb auxqnb vddb vss bias

* baseband nodes at VCM, 120 ohm back into the mixer and 10 pF of CN
ebb bbsrc 0 xbias.vcm 0 1
vsip bbsrc sip dc 0 ac 0
rip sip bbip 120
rin bbsrc bbin 120
rqp bbsrc bbqp 120
rqn bbsrc bbqn 120
cip bbip 0 10p
cin bbin 0 10p
cqp bbqp 0 10p
cqn bbqn 0 10p

xlip bbip lip vbn vbp su vdd vss lnta
xlin bbin lin vbn vbp su vdd vss lnta
xlqp bbqp lqp vbn vbp su vdd vss lnta
xlqn bbqn lqn vbn vbp su vdd vss lnta

* Aux TIAs stand in as ideal amplifiers (gain 1000) with RF2 of 510 ohm and CF2 of 0.42 pF, their
* inputs held at the VCM of bias, because the transistor TIA cells were built at the same time.
eaip auxip 0 xbias.vcm lip 1000
eain auxin 0 xbias.vcm lin 1000
eaqp auxqp 0 xbias.vcm lqp 1000
eaqn auxqn 0 xbias.vcm lqn 1000
rfip auxip lip 510
rfin auxin lin 510
rfqp auxqp lqp 510
rfqn auxqn lqn 510
cfip auxip lip 0.42p
cfin auxin lin 0.42p
cfqp auxqp lqp 0.42p
cfqn auxqn lqn 0.42p

* loop broken at the aux sense inputs of bias, DC closed through 1 MH
lip auxip auxipb 1meg
lin auxin auxinb 1meg
lqp auxqp auxqpb 1meg
lqn auxqn auxqnb 1meg
vtest tst 0 dc 0 ac 1
ctip tst auxipb 1
ctin tst auxinb 1
ctqp tst auxqpb 1
ctqn tst auxqnb 1

.control
set num_threads=1
echo "bias_loop: operating point"
op
let vcm = v(xbias.vcm)
let bias_power_mw = -i(vddb)*v(vddb)*1e3
let lnta_power_mw = -i(vdda)*v(vdd)*1e3/4
let aux_mean = (v(auxip) + v(auxin) + v(auxqp) + v(auxqn))/4
let aux_offset_mv = (aux_mean - vcm)*1e3
let lnta_iout_ua = (v(auxip) - v(lip))/510*1e6
print vcm v(vbn) v(vbp) v(vg) v(su) bias_power_mw lnta_power_mw aux_offset_mv lnta_iout_ua
let lnta_vds_n = v(lip) - v(xlip.sn)
let lnta_vdsat_n = @n.xlip.xm1.nsg13_lv_nmos[vdss]
let lnta_vsd_p = v(xlip.sp) - v(lip)
let lnta_vdsat_p = @n.xlip.xm2.nsg13_lv_pmos[vdss]
print lnta_vds_n lnta_vdsat_n lnta_vsd_p lnta_vdsat_p
let lnta_ma = @n.xlip.xm1.nsg13_lv_nmos[ids]*1e3
let replica_ratio = @n.xlip.xm1.nsg13_lv_nmos[ids]/(40*@n.xbias.xm25.nsg13_lv_nmos[ids])
let reference_ua = -@n.xbias.xm5.nsg13_lv_pmos[ids]*1e6
print lnta_ma replica_ratio reference_ua

echo "bias_loop: common-mode loop gain"
ac dec 40 100 1g
let loop = -v(auxip)/v(auxipb)
let loop_db = db(loop)
let loop_deg = 180*cph(loop)/pi
meas ac f_unity when loop_db=0 fall=1
meas ac phase_unity find loop_deg when loop_db=0 fall=1
meas ac dc_gain_db find loop_db at=1e3
let pm_cm_deg = 180 + phase_unity
print f_unity pm_cm_deg dc_gain_db

echo "bias_loop: LNTA transconductance at the bias point"
alter @vtest[acmag] = 0
alter @vsip[acmag] = 1
ac lin 1 10meg 10meg
let lnta_gm_ms = mag(v(auxip))/mag(v(bbip))/510*1e3
print lnta_gm_ms
.endc
.end
