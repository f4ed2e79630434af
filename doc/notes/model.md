# Baseband model and its block runs

The `model` bench carries the IIP3 rows. At each corner it finds the RF2 code as the other benches do,
then runs six transistor decks at once, one ngspice each: the receiver's `conv` transient (20 MHz IF,
1 GHz LO, the same deck as the `conv` bench), the switching mixer with 60 Ω and with 240 Ω on each
baseband node, the switching mixer with two −30 dBm tones at LO+20 and LO+30 MHz and 130 Ω on each
baseband node, and the I slice (extracted, with the Q slice and `bias` present) driven at BBP and BBN by
an ideal two-tone source, once for its AC and noise runs and once for the two-tone transient. The
parameters that it takes from them are written to `model_parameters.txt` in the run folder.

| part | parameters | taken from |
|---|---|---|
| mixer | k, phi, rsw, crf, cn | both mixer runs: RF port voltage and current at LO+20 MHz and the I and Q baseband voltages, fitted by damped Gauss-Newton to the equations of `mixer_bb`, with the harmonic shunt (1 − k²)/(2 (rs + rsw)) from the same k and rsw |
| mixer switches | s3, s3q | the two-tone mixer run: the IM3 of the I pair over V(f1)² V(f2)*, matched by two runs of `mixer_bb` alone with the same source, tones and loads, without and with a trial s3 of 1 /V²; that ratio is linear in the complex s3 + j s3q, so one pair of runs sets both |
| main TIA | rb, rf1, cf1 | the current through RB (a 0 V source between BBP and RB) and the voltages at BB, the op-amp input and MAINP, at 20 MHz |
| aux TIA | rf2, cf2 | the LNTA current (a 0 V source between the LNTA's drains and the aux TIA input) and the voltages across RF2, at 20 MHz |
| op-amps | a0, f1 | −V(out)/V(in) of each op-amp in its loop, at 10 kHz (a0) and 20 MHz (the pole, matched in size); f2 is left at 1e15 Hz, see below |
| LNTA | gm, cinl, g3 | the LNTA current against the baseband voltage at 20 MHz; g3 from the current at 10 MHz in the two-tone run less its linear part gm V(2f1 − f2), (4/3) I / V(f1)² V(f2)* |
| op-amp cubic terms | k3m, k3a | two model runs of the slice, without and with a trial k3 of 1 /V², scaled so that the model's IM3 at MAINP and AUXP has the size of the transistors'; the sign is that of the projection |
| noise | inl, fcl, enm, fcm, ena, fca | `.noise` of the LNTA current and of the main and aux outputs at 1 and 10 MHz, the op-amps' share found from the same two model runs; white plus 1/f from the two frequencies |

The transistor slice is driven at the level that the receiver's −30 dBm tones put on its baseband nodes
(0.9 E / 4 per side and tone), through 100 pF so that each node keeps its own DC. The model's slice runs
are driven with the voltage that the transistor slice saw at both tones and at the IM3 frequency.

The figures of this note were taken by the `model` bench at tt on the extracted slice, in the working
tree of commit d2e6c25, which added them. The exact runs are not recorded beyond that.

## What the model leaves out

The op-amps have one pole. The model's TIA inputs carry no capacitance, so the aux loop's feedback
factor is one at every frequency, and a second pole placed by the op-amp's phase at 20 MHz (130 MHz at
tt) left that loop a few degrees of margin: the model rang and its transient failed with a larger LNTA.
Without it, the gains at 20 MHz moved by less than 0.02 dB at tt.

A compressive cubic, y − k3 y³ at the op-amp output or gm v + g3 v³ in the LNTA, folds back beyond
1/√(3 k3) (or √(−gm/3 g3)); beyond 0.8 of that point the model goes on with the slope it has there, so
a large swing saturates it instead of turning its loop over. The cubic term inside that range is exact.

The mixer's only nonlinearity is the compression of its switches with the RF level, one complex cubic
fitted at one load (130 Ω per side, near RB) and one tone level. Charge injection, the LO drivers and any
change of the switches' IM3 with the baseband impedance are not in it. The op-amps and the LNTA are
memoryless cubics on top of linear dynamics, and the model is differential only (no common mode, no even
order). The fitted baseband capacitance `cn` of the mixer comes out near zero, although each node carries
a 10 pF MIM. The two runs do not separate it from the coupling between the I and Q capacitors that the
overlapping LO edges make, which at one IF has the same form, so `cn` is an effective value; the fit
leaves a largest residual of about 4 % (tt).

## Agreement with the transistors

`gain_error_db` compares the model's conversion gain with the `conv` transient that the same bench makes
at the same corner and code; the row `model_gain_error` holds it to 0.5 dB. The conversion gain is taken,
as on transistors, against the RF port voltage, so the model's input impedance enters it; the bench
also prints the model's S11 at LO+20 MHz beside that of the same transient (`s11_model_db`,
`s11_transistor_db`).

The model's IIP3 is recorded beside the transistor two-tones of `make twotone` (the `conv` deck with two
−30 dBm tones and a 100 ns window) at tt and at ss_hot, where the model's IIP3 is lowest. The agreement
limit is 3 dB in IIP3, with the phase of the IM3 against 2 phase(f1) − phase(f2) of the tones
(`im3_phase_deg`, 0° for an expansive and 180° for a compressive cubic) within 90° of the transistors'.
3 dB in IIP3 is a factor of 2 in the cubic coefficient, the size of error that a slip in the extraction (a
missing factor 3/4, a term on the wrong side of a loop) gives, and the transistor run also holds what the
model leaves out (charge injection, the LO drivers). A wrong sign of one cubic term barely moves the IIP3
when another term dominates, but it turns that term's share of the IM3 by 180°, so the phase is compared
on its own.

## Trouble met

- The first slice deck coupled its source through 1 µF. The transient then stalled below 1 ps with
  steps near 1e-23 s, because the capacitor's companion conductance at femtosecond steps swamps the
  matrix. 10 nF ran, but with RB it settles in 1.2 µs, and the slow offset leaked into the 10 MHz bin:
  the main output showed an IM3 eight times the true one, and the model's IIP3 at tt read 7.5 dBm
  against 11.6 dBm on transistors. 100 pF settles in 12 ns. The model's slice is driven with the
  voltage that the transistor slice saw at both tones and at the IM3 frequency.
- A white plus 1/f fit of the LNTA noise from 100 kHz and 10 MHz gave a corner of 18.5 MHz. Below
  1 MHz the LNTA's 250 kΩ gate bias resistors add noise as 1/f² through the coupling capacitors, so the
  fit now uses 1 and 10 MHz, and fails if the noise falls faster than 1/f there.
- A trial cubic term need not move the model's IM3 in the direction of the transistors' (the main
  op-amp's was once 43° off at tt), and the projection alone would then leave it small. The size is
  therefore matched, the projection gives the sign, and the bench prints the angle between the two.
  In the `model` bench of 122daf1 both op-amp terms are within 10° at tt and ss_hot.
- The LNTA's g3 fit took the linear response to the IM3 on BB for the LNTA's own cubic and got its sign
  wrong at tt and ss_hot, and the mixer switches, linear in the model until then, make most of the
  receiver's IM3 at ss_hot. The note "Model IM3 at ss_hot" gives both with their runs.
