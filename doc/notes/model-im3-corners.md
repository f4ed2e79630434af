# Model IM3 at ss_hot

The model's IM3 at ss_hot did not agree with the transistors. The CI run of de1b5f1 gave the model
+11.27 dBm with its IM3 at −66.3°, where the transistor two-tone (`signoff sim signoff/tiara.toml
twotone --corner ss_hot`, tree of ae488d3) gives +9.25 dBm at 170.4°: 2.0 dB and 123° apart, against
the 90° that the model's note allows. At tt the gap was 1.8 dB and 48°. Two faults of the model were
found, and both are fixed.

## Cause

You can see where the IM3 comes from by reading the two-tone phasors at the inner nodes of both
receivers. For this, a copy of the `twotone` deck also wrote the BB, main and aux outputs of the I and Q
slices (scratch run on the tree of ae488d3, ss_hot, code 5, which gave the same 9.251 dBm and 170.4° at
the I output). The model receiver's nodes were written by a copy of its two-tone deck on parameters
fitted from the same corner's block runs.

| node, ss_hot | transistors | model of ae488d3 | LNTA fit fixed | and switch compression |
|---|---|---|---|---|
| BB, IM3 below the tone | 78.0 dB | 84.3 dB | 84.3 dB | 77.6 dB |
| BB, IM3 phase against the BB tones | 116° | 59° | 59° | 115° |
| aux output, IM3 | 17.1 µV | 15.3 µV | 1.4 µV | 17.8 µV |
| main output, IM3 | 17.2 µV | 10.7 µV | 10.7 µV | 15.4 µV |
| I output, IM3 phase (`im3_phase_deg`) | 170.4° | −66.3° | −117.9° | 161.5° |

The first fault was in the LNTA's cubic term g3. In the slice's two-tone run the BB nodes carry IM3 that
the main TIA sends back through RB, and the LNTA passes it on through gm. The fit read the whole LNTA
current at 2 f1 − f2 as its own cubic. That linear part is larger than the cubic one (8.50 nA against a
total of 5.53 nA at ss_hot, 5.43 nA against 3.18 nA at tt), so g3 came out with the wrong sign: +0.0353
instead of −0.0173 A/V³ at ss_hot and +0.0219 instead of −0.0146 A/V³ at tt. The aux op-amp's cubic
term k3a then absorbed the error. Its fit, which matches the size and takes the sign from the
projection, was 59° off at ss_hot, and the model slice's aux IM3 came out 10.2 dB above the
transistor slice's. With the linear part taken out, k3a is 8.8° off, and the model slice matches the
transistor slice within 1.1 dB and 1.2° at the aux output and 0.4 dB and 4.8° at the main output.

The second fault was the mixer, which was linear in the model. The receiver's aux output in the table
holds the IM3 of BB times the aux gain, and BB holds the switches' own IM3. A two-tone run of the
switching mixer alone, with two −30 dBm tones at LO+20 and LO+30 MHz and 130 Ω from each baseband node
to VCM, gives IM3 79.5 dB below the tones at ss_hot and 88.7 dB below at tt on the I pair. At ss_hot the
LO drive has the least overdrive, so the switches' IM3 there is larger than all that the baseband sends
back. The old g3 had hidden part of this gap in IIP3.

## Fix

`mixer_bb` now compresses its envelope current with the RF level by a complex cubic s3 + j s3q, and the
`model` bench fits it from the two-tone mixer run above (section "Switch compression" of "Baseband
model in ngspice", and the table of "Baseband model and its block runs"). The LNTA fit takes gm times the IM3
voltage on BB out of the current before it forms g3. The fitted terms are s3 = 1.557 + j 0.851 /V² at
tt and 2.288 − j 1.984 /V² at ss_hot.

## Attempts

Each attempt was judged by replaying the model bench's fits and model runs on the block runs of the
tree of ae488d3 (scratch runs, one corner each), against the transistor two-tones.

| attempt | tt: IIP3, IM3 phase | ss_hot: IIP3, IM3 phase |
|---|---|---|
| transistors (`twotone`) | +11.58 dBm, −128.2° | +9.25 dBm, 170.4° |
| model of ae488d3 | +13.38 dBm, −80.5° | +11.27 dBm, −66.3° |
| 1: LNTA fit without its linear part | +15.22 dBm, −119.6° | +14.43 dBm, −117.9° |
| 2: and the switch compression | +11.79 dBm, −133.2° | +9.46 dBm, 161.5° |

The replay of the unchanged bench gives the CI run's figures at both corners. The first attempt put the
phase within 9° at tt and 72° at ss_hot, but moved the IIP3 3.6 and 5.2 dB away. The second holds both
corners within 0.3 dB and 9°.

## Covering runs

The `model` bench of commit 122daf1 was run at tt and ss_hot with its ngspice runs one at a time (a
scratch copy that only limits the runs at once), and `make twotone` on the same tree.

| corner | model: IIP3, IM3 phase | transistors: IIP3, IM3 phase | apart | `gain_error_db` |
|---|---|---|---|---|
| tt (code 7) | +11.79 dBm, −133.2° | +11.58 dBm, −128.2° | 0.21 dB, 5.0° | 0.013 dB |
| ss_hot (code 5) | +9.46 dBm, 161.5° | +9.25 dBm, 170.4° | 0.21 dB, 8.9° | 0.018 dB |

The gains are those of the CI run of de1b5f1 (19.53 and 18.94 dB on the model), because no fitted term
of the change acts on a small signal. The lowest in-band IIP3 (`iip3_wide_dbm`) is 10.97 dBm at tt and
9.18 dBm at ss_hot. The model was not run at ss_cold and ff_cold, and neither corner has a transistor
two-tone.

The planted fault `lnta_source_to_rail` still fails the `iip3` row. The same scratch copy of the `model`
bench on the tree of 122daf1 with the patch applied gave −19.12 dBm at tt (code 15, `gain_error_db`
0.023 dB), as before the change.

## On the receiver of b35bb10

The LO gate bias, the held receiver's source resistance and the faster receiver transients changed the
circuit and the codes after the runs above (`lo-start.md`, `switching-side.md`, `ci-time.md`). The CI run
of b35bb10 gave the model below, and `make twotone` on the same clean clone after that run gave the
transistors. The two-tone keeps its recorded settings (150 ns of settling, 5 ps steps, reltol 1e-4).

| corner | model: IIP3, IM3 phase | transistors: IIP3, IM3 phase | apart |
|---|---|---|---|
| tt (code 5) | +11.33 dBm, −127.8° | +11.89 dBm, −127.2° | 0.56 dB, 0.6° |
| ss_hot (code 5) | +9.77 dBm, 177.5° | +9.06 dBm, 168.1° | 0.71 dB, 9.4° |
| ss_cold (code 6) | +6.50 dBm, 131.9° | +6.66 dBm, 135.9° | 0.16 dB, 4.0° |

The model's lowest IIP3 is now at ss_cold, so `make twotone` records that corner too. ff_cold has no
transistor two-tone.
