* lnta transconductance, output current and power
.include ../../build/netlist/slice.spice

* corner: tt (ss_cold: mos_ss res_wcs cap_wcs, vdd 1.08, -40 C; ff_cold: mos_ff res_bcs cap_bcs, vdd 1.32, -40 C)
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
.param vcm={0.4533*vdd}

* supplies and gate biases
vdd vdd 0 {vdd}
vss vss 0 0
vbn vbn 0 0.7
vbp vbp 0 0.3
vsu su 0 0

* baseband node: 120 ohm back into the mixer and 10 pF of CN
vsig src 0 dc {vcm} ac 1
rsrc src in 120
cn in 0 10p
vsense in lnin 0

* output held at VCM, as at the aux TIA input
vout out 0 dc {vcm} ac 0

x1 lnin out vbn vbp su vdd vss lnta

.control
set num_threads=1
echo "lnta_gm: finding VBN for 2.8 mA in the NMOS"
alter vbp dc = 1.4
dc vbn 0.3 1.2 1m
meas dc vbn_op when i(vout)=-2.8m
alter vbn dc = $&vbn_op

echo "lnta_gm: finding VBP for zero output current at VCM"
dc vbp -0.2 1.0 1m
meas dc vbp_op when i(vout)=0
alter vbp dc = $&vbp_op

op
let iout_ua = i(vout)*1e6
let power_mw = -i(vdd)*v(vdd)*1e3
print iout_ua power_mw
let vdsat_margin_n = v(out) - v(x1.sn)
let vdsat_margin_p = v(x1.sp) - v(out)
print vdsat_margin_n vdsat_margin_p
let gm_rdeg_n = @n.x1.xm1.nsg13_lv_nmos[gm]*v(x1.sn)/@n.x1.xm1.nsg13_lv_nmos[ids]
let gm_rdeg_p = @n.x1.xm2.nsg13_lv_pmos[gm]*(v(vdd) - v(x1.sp))/abs(@n.x1.xm2.nsg13_lv_pmos[ids])
print gm_rdeg_n gm_rdeg_p

echo "lnta_gm: transconductance from IN to the shorted output"
ac dec 20 1k 1g
let gm = mag(i(vout))/mag(v(in))
meas ac gm_ms find gm at=10e6
let gm_ms = gm_ms*1e3
meas ac gm_1mhz find gm at=1e6
meas ac gm_100mhz find gm at=100e6
let gmmax = vecmax(gm)
meas ac f_hp when gm=gmmax*0.7071 rise=1
print gm_ms gm_1mhz gm_100mhz f_hp
let kn = mag(v(x1.gn)/v(in))
let kp = mag(v(x1.gp)/v(in))
meas ac kn10 find kn at=10e6
meas ac kp10 find kp at=10e6
let cgate_n_pf = 20*(1/kn10 - 1)
let cgate_p_pf = 20*(1/kp10 - 1)
let cin = imag(i(vsense)/v(in))/(2*pi*frequency)*1e12
meas ac cin_pf find cin at=10e6
print kn10 kp10 cgate_n_pf cgate_p_pf cin_pf
echo "lnta_gm: output admittance at 10 MHz, input source quiet"
alter @vsig[acmag] = 0
alter @vout[acmag] = 1
ac lin 1 10e6 10e6
let rout_kohm = 1e-3/real(-i(vout))
let cout_pf = imag(-i(vout))/(2*pi*frequency)*1e12
print rout_kohm cout_pf
op
print v(x1.sn) v(x1.sp) @n.x1.xm1.nsg13_lv_nmos[ids] @n.x1.xm2.nsg13_lv_pmos[ids]
.endc
.end
