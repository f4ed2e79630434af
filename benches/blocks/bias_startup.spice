* bias start-up after a supply ramp
.include ../../build/netlist/bias.spice
.include ../../build/netlist/slice.spice

* corner: tt (ss_cold: mos_ss res_wcs cap_wcs, vdd 1.08, -40 C; ff_cold: mos_ff res_bcs cap_bcs, vdd 1.32, -40 C)
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
.param tramp=100n

* supply ramp from zero through 1 ohm
vramp vsup 0 pwl(0 0 {tramp} {vdd})
rsup vsup vdd 1
vss vss 0 0

xbias vbn vbp vg su auxip auxin auxqp auxqn vdd vss bias

* baseband nodes follow VCM through 120 ohm, 10 pF of CN each
ebb bbsrc 0 xbias.vcm 0 1
rip bbsrc bbip 120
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

* Aux TIAs stand in as ideal amplifiers with RF2 = 510 ohm and CF2 = 0.42 pF, clipped to the supply,
* inputs at the VCM of bias, because the transistor TIA cells were built at the same time.
baip auxip 0 v = max(0, min(v(vdd), v(xbias.vcm) + 1000*(v(xbias.vcm) - v(lip))))
bain auxin 0 v = max(0, min(v(vdd), v(xbias.vcm) + 1000*(v(xbias.vcm) - v(lin))))
baqp auxqp 0 v = max(0, min(v(vdd), v(xbias.vcm) + 1000*(v(xbias.vcm) - v(lqp))))
baqn auxqn 0 v = max(0, min(v(vdd), v(xbias.vcm) + 1000*(v(xbias.vcm) - v(lqn))))
rfip auxip lip 510
rfin auxin lin 510
rfqp auxqp lqp 510
rfqn auxqn lqn 510
cfip auxip lip 0.42p
cfin auxin lin 0.42p
cfqp auxqp lqp 0.42p
cfqn auxqn lqn 0.42p

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(su) v(vbp) v(vbn) v(vdd) v(auxip) v(xbias.vcm) v(xbias.rs1) v(xlip.gn) v(xlip.gp)
foreach ramp 100n 5u 50u
  echo "bias_startup: supply ramp of $ramp"
  alterparam tramp=$ramp
  reset
  let tr = $ramp
  let tstop = tr + 20u
  tran 5n $&tstop uic
  let vfinal = v(vdd)[length(v(vdd)) - 1]
  meas tran su_release when v(su)=0.5*vfinal fall=last
  let su_release_after_ramp_us = (su_release - tr)*1e6
  let aux_cm = v(auxip) - v(xbias.vcm)
  let aux_final = aux_cm[length(aux_cm) - 1]
  let aux_error = abs(aux_cm - aux_final)
  let t1 = tr + 1u
  meas tran aux_error_1us find aux_error at=$&t1
  let aux_worst = 0
  let vbp_error = abs(v(vbp) - v(vbp)[length(v(vbp)) - 1])
  meas tran vbp_error_1us find vbp_error at=$&t1

  * gates against their bias lines while SU is still asserted
  let gate_n_error = abs(v(xlip.gn) - v(vbn))
  let gate_p_error = abs(v(xlip.gp) - v(vbp))
  meas tran gate_n_error_1us find gate_n_error at=$&t1
  meas tran gate_p_error_1us find gate_p_error at=$&t1
  let gate_error_1us_mv = max(gate_n_error_1us, gate_p_error_1us)*1e3
  meas tran aux_worst_after max aux_error from=$&t1 to=$&tstop
  let aux_error_1us_mv = aux_error_1us*1e3
  let aux_worst_after_mv = aux_worst_after*1e3
  let vbp_error_1us_mv = vbp_error_1us*1e3
  print su_release_after_ramp_us aux_error_1us_mv aux_worst_after_mv vbp_error_1us_mv gate_error_1us_mv
end
.endc
.end
