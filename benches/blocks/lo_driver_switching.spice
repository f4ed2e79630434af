lo_driver and mixer switching at 1 GHz

* corner: tt, 1.2 V, 27 C
* Swap the three .lib sections, .temp and vdd to run another corner. VCM and VG follow vdd.
* VG is the gates' low level, as bias makes it.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
.param vcm={vdd/2}
.param vg={vcm/2 + 0.28*vdd}
.param period=1n
.param edge=30p
.param arf=10m
.param frf=1.02g

.include ../../build/netlist/mixer.spice
.include ../../build/netlist/lo_driver.spice

* supplies and gate bias
Vdd vdd 0 {vdd}
Vss vss 0 0
Vg vg 0 {vg}

* four-phase LO through 50 ohm
Vlo0 lo0s 0 pulse(0 {vdd} {0*period/4} {edge} {edge} {period/4-edge} {period})
Vlo1 lo1s 0 pulse(0 {vdd} {1*period/4} {edge} {edge} {period/4-edge} {period})
Vlo2 lo2s 0 pulse(0 {vdd} {2*period/4} {edge} {edge} {period/4-edge} {period})
Vlo3 lo3s 0 pulse(0 {vdd} {3*period/4} {edge} {edge} {period/4-edge} {period})
Rlo0 lo0s lo0 50
Rlo1 lo1s lo1 50
Rlo2 lo2s lo2 50
Rlo3 lo3s lo3 50

* floating 100 ohm source at LO+20 MHz
Vrf rfa rfb sin(0 {arf} {frf})
Rsp rfa rfp 50
Rsn rfb rfn 50

* TIA virtual ground stand-in
Vcm cm 0 {vcm}
Rbip bbip cm 120
Rbin bbin cm 120
Rbqp bbqp cm 120
Rbqn bbqn cm 120

Xdrv lo0 lo1 lo2 lo3 g0 g1 g2 g3 vg vdd vss lo_driver
Xmix rfp rfn g0 g1 g2 g3 bbip bbin bbqp bbqn vss mixer

.options method=gear reltol=1e-4
.tran 1p 200n 0 2p

.control
set num_threads=1
save v(g0) v(g1) v(g2) v(g3) v(rfp) v(rfn) v(vdd) v(vg) v(cm) i(Vdd) i(Vrf)
echo "running 200 ns transient"
run
let vdd = v(vdd)[0]
let vg = v(vg)[0]
let vcm = v(cm)[0]

* edges in the last period
meas tran g0_max max v(g0) from=199n to=200n
meas tran g0_min min v(g0) from=199n to=200n
let swing = g0_max - g0_min
let lvl20 = g0_min + 0.2*swing
let lvl80 = g0_min + 0.8*swing
meas tran tr20 when v(g0)=$&lvl20 rise=last
meas tran tr80 when v(g0)=$&lvl80 rise=last
meas tran tf80 when v(g0)=$&lvl80 fall=last
meas tran tf20 when v(g0)=$&lvl20 fall=last
let rise_ps = (tr80 - tr20)*1e12
let fall_ps = (tf20 - tf80)*1e12

* plateau levels
let on_from = tr80 + 40p
let on_to = tf80 - 40p
let off_from = tf20 + 200p
let off_to = tf20 + 600p
meas tran g0_on avg v(g0) from=$&on_from to=$&on_to
meas tran g0_off avg v(g0) from=$&off_from to=$&off_to
let coupling = (g0_on - g0_off)/vdd
let oxide_max_v = g0_max - vcm
print g0_on g0_off g0_max coupling oxide_max_v rise_ps fall_ps

* supply power
meas tran idd avg i(Vdd) from=150n to=200n
let power_mw = -idd*vdd*1e3
print power_mw

* gate DC settling against the mean of a 25 % pulse on VG
meas tran g0_mean_45n avg v(g0) from=40n to=50n
meas tran g0_mean_95n avg v(g0) from=90n to=100n
meas tran g0_mean avg v(g0) from=150n to=200n
meas tran g1_mean avg v(g1) from=150n to=200n
meas tran g2_mean avg v(g2) from=150n to=200n
meas tran g3_mean avg v(g3) from=150n to=200n
let settle_45n_mv = (g0_mean_45n - vg - coupling*vdd/4)*1e3
let settle_95n_mv = (g0_mean_95n - vg - coupling*vdd/4)*1e3
let gate0_error_mv = (g0_mean - vg - coupling*vdd/4)*1e3
let gate1_error_mv = (g1_mean - vg - coupling*vdd/4)*1e3
let gate2_error_mv = (g2_mean - vg - coupling*vdd/4)*1e3
let gate3_error_mv = (g3_mean - vg - coupling*vdd/4)*1e3
print settle_45n_mv settle_95n_mv gate0_error_mv gate1_error_mv gate2_error_mv gate3_error_mv

* input impedance at LO+20 MHz from a single-bin DFT of the coherent window
echo "computing S11"
linearize v(rfp) v(rfn) i(Vrf)
let frf = 1.02e9
let first = 150n/1p
let last = 200n/1p - 1
let t = time[first,last]
let vin = v(rfp)[first,last] - v(rfn)[first,last]
let iin = -i(Vrf)[first,last]
let wt = 2*pi*frf*t
let v_re = mean(vin*cos(wt))
let v_im = -mean(vin*sin(wt))
let i_re = mean(iin*cos(wt))
let i_im = -mean(iin*sin(wt))
let den = i_re^2 + i_im^2
let zin_re = (v_re*i_re + v_im*i_im)/den
let zin_im = (v_im*i_re - v_re*i_im)/den
let g_re = ((zin_re - 100)*(zin_re + 100) + zin_im^2)/((zin_re + 100)^2 + zin_im^2)
let g_im = (zin_im*(zin_re + 100) - (zin_re - 100)*zin_im)/((zin_re + 100)^2 + zin_im^2)
let s11_db = 10*log10(g_re^2 + g_im^2)
print zin_re zin_im s11_db
.endc
.end
