* slice main-path gain at 20 MHz from the mixer's baseband source impedance

xslice bbp bbn outp outn mainp mainn auxp auxn d0 d1 d2 d3 vbn vbp su vdd 0 slice

* supply, code 8, start-up released
vdd vdd 0 {vdd}
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 {vdd}
vsu su 0 0

* LNTA gate biases near their trimmed levels, so the LNTAs load the baseband nodes as in the receiver
vbn vbn 0 {0.62 * vdd}
vbp vbp 0 {0.38 * vdd}

* floating source of 2 x 120 ohm with 10 pF on each node, as the held mixer presents
vin sp sn dc 0 ac 1
rsp sp bbp 120
rsn sn bbn 120
cnp bbp 0 10p
cnn bbn 0 10p
rcm sn 0 1g

* next-stage loads
cloadp outp 0 0.5p
cloadn outn 0 0.5p

.control
set num_threads=1
ac lin 1 20meg 20meg
let main_gain_db = db(v(mainp, mainn))
let main_phase_deg = 180 / pi * ph(v(mainp, mainn))
print main_gain_db main_phase_deg
.endc
.end
