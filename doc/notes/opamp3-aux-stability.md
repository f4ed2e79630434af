# opamp3: loop stability with a weak feedforward stage

## Failure

The first sizing gave the gain to the inverter cascade: a 16-unit third stage, a 4- to 6-unit
feedforward inverter and a 2 pF Miller capacitor (one unit is 2 µm NMOS and 6 µm PMOS at
L = 0.35 µm). The main TIA loop was stable at tt, but the auxiliary TIA loop, whose feedback factor is
near one below 50 MHz, was not.

Every figure of this note was recorded with commit b5da3b7. The decks that made them were not
committed, so their runs are not recorded beyond that commit and the corners given.

| run (exploration deck in the run folder, code 8) | corner | phase margin |
|---|---|---|
| tia_main, Rz = 250 Ω | tt | 64° |
| tia_main, Rz = 250 Ω | ss_cold | 45° |
| tia_aux, Rz = 250 Ω | tt | 13° |
| tia_aux, Rz = 250 Ω | ss_cold | −38° |

The auxiliary feedback factor falls by 20 dB per decade between the pole of RF2 with the input
capacitance (near 60 MHz) and the zero of RF2 with CF2 (near 400 MHz). With the cascade's integrator
phase in that band, the loop gain crossed 0 dB near 400 MHz at about −170°.

A second trap was met on the way. An RHP-zero resistor well above 1/gm2 at ff_cold (Rz = 1.5 kΩ
against about 200 Ω) moves the zero into the left half plane at tens of MHz, so the cascade gain turns
flat at high frequency and the loop crosses near 2.5 GHz with no phase left.

## Fix

The feedforward inverter now carries the loop above about 100 MHz, so the op-amp phase returns toward
zero in the band where the auxiliary feedback factor rolls off. The third stage was cut to 4 units and
the Miller capacitor to 0.7 pF, which keeps 36.6 dB of op-amp gain at 30 MHz at tt.

| stage | units (Wn / Wp per unit 2 µm / 6 µm) | L |
|---|---|---|
| input | 10 | 0.5 µm |
| second | 4 | 0.35 µm |
| third | 4 | 0.35 µm |
| feedforward | 16 | 0.35 µm |

Rz is 650 Ω, above 1/gm2 at ss_cold (about 620 Ω for 4 units), and the ff_cold loop keeps 83° with
it. Those margins came from block decks of the two TIAs, run at tt, ss_cold, ss_hot and ff_cold. The
decks held hand copies of the cells and were removed; the `loop` bench covers both loops in the
receiver. The Miller capacitor and the feedforward stage changed in commit 56ec347, which superseded the
margins and the 36.6 dB above (`opamp3-inband-dip.md`).
