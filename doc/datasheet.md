<!-- Written by make datasheet (doc/datasheet.tcl) at commit de1b5f1 from the signoff run of commit de1b5f1 in build/signoff/tiara, the slice signoff run in build/signoff/slice, the codes run in build/signoff/tiara.sim.codes, the two-tone record in build/signoff/tiara.sim.twotone and the crossed corners of make crossed on commit 8e6c0d8. Edit doc/datasheet.md.in, not this file. -->
# tiara-null quadrature receiver front end

tiara-null is a quadrature mixer-first receiver front end for sub-2 GHz radios, built on IHP SG13G2
thin-oxide MOS and run from 1.2 V. A passive four-path mixer, driven by 25 % LO phases, presents the
100 Ω differential input match through the matching resistor RB of each main TIA. An auxiliary path, an
LNTA that senses the same baseband node into a second TIA, sees the thermal noise of RB with the opposite
sign to the signal. The combiner adds the two paths, so RB's noise cancels while the signal adds. You set
a 4-bit trim of the auxiliary feedback resistor RF2 on D0 to D3 to hold the cancellation across process,
supply and temperature. Every active circuit except the LO drivers works at baseband and is built from
inverters.

## Block diagram

```
                        LO0..LO3 (25 %)
                              |
                         lo_driver <------------- VG
                              | G0..G3
   RFP, RFN ------> mixer: I quad (G0, G2), Q quad (G1, G3), CN on each node
                     | BBIP BBIN                       | BBQP BBQN
        +------------+-------------+      +------------+-------------+
        | slice (I)                |      | slice (Q), the same cell |
        |  RB ---> tia_main ---+   |      |                          |
        |                   combiner ---> OUTIP OUTIN   combiner ---> OUTQP OUTQN
        |  lnta -> tia_aux ----+   |      |                          |
        |           ^ RF2 code     |      |                          |
        +-----------|--------------+      +--------------------------+
                  D0..D3      VBN VBP SU ^   | aux outputs (both slices)
                                         |   v
                 bias: LNTA replica, common-mode loop, VCM, VG, start-up
```

The I and Q slices are the same cell and share the trim code. `bias` holds the LNTA's constant-gm
reference, the common-mode loop of the outputs, the gate bias VG of the mixer switches and the start-up
circuit that releases the LNTA after power-up.

## Pins

| pin | direction | function |
|---|---|---|
| RFP, RFN | in | RF input, 100 Ω differential. Couple it without DC, because the input sits at the baseband common mode inside. |
| LO0 to LO3 | in | 25 % LO phases, 0 to VDD. LOk is high during the k-th quarter of the LO period. |
| OUTIP, OUTIN | out | combined I output |
| OUTQP, OUTQN | out | combined Q output, 90° ahead of I for a tone above the LO |
| D0 to D3 | in | RF2 trim code, D0 the least significant bit. RF2 falls as the code rises. |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Operating conditions

| parameter | condition |
|---|---|
| supply VDD | 1.08 to 1.32 V, 1.2 V nominal |
| temperature | −40 to 85 °C |
| LO frequency | 1 GHz for the specified rows, 2 GHz for the stretch row `gain_2ghz` |
| LO drive | four 25 % phases, 0 to VDD, from 50 Ω with 30 ps edges in the testbenches |
| RF input | up to 2 GHz |
| IF | 1 to 20 MHz |
| source | 100 Ω differential |
| output load | 0.5 pF on each output pin in the testbenches |

The receiver was characterized at the four corners below. The passives (rppd, MIM and HBT) take the
kit's worst-case (wcs) or best-case (bcs) sets where given, and typical values elsewhere.

| corner | MOS | passives | VDD | temperature |
|---|---|---|---|---|
| tt | tt | typical | 1.2 V | 27 °C |
| ss_hot | ss | wcs | 1.08 V | 85 °C |
| ss_cold | ss | wcs | 1.08 V | −40 °C |
| ff_cold | ff | bcs | 1.32 V | −40 °C |

## Setting the trim code

D0 to D3 drive the gates of the RF2 trim switches directly, so you must hold them at 0 or VDD and never
leave them floating. The code is static and applies to the I and Q slices alike. RB's noise cancels best
at one code, and the cancellation falls by several dB for each code away from it, so you should set the
code that suits the corner of the part. The testbenches find it as a start-up trim would, by the least
RB noise at the combined output: codes 1, 5, 9 and 13 first, then two codes and one code either side of
the best. The specified noise, gain and stability figures are taken at the code found in this way.

At tt, RF2 is 647 Ω at code 0 and 403 Ω at code 15. Every step between adjacent codes lies between 2.52 % and 3.95 % at every corner, as the `noise` bench of the signoff run of commit de1b5f1 read RF2 in place.

The table gives the code of least RB noise at each corner from the codes run, in which the `codes` bench runs all 16 codes, and beside it the code that the search of the `noise` bench found in the signoff run of commit de1b5f1. The fifth column is the cancellation that remains if the part is left at tt's code.

| corner | code found by the search (`noise`) | code of least RB noise (`codes`) | RB cancellation at that code | RB cancellation at code 7 (tt's code) | DSB NF at that code |
|---|---|---|---|---|---|
| tt | 7 | 7 | 46.2 dB | 46.2 dB | 4.44 dB |
| ss_hot | 5 | 5 | 38.6 dB | 29.5 dB | 5.29 dB |
| ss_cold | 5 | 5 | 40.9 dB | 28.9 dB | 4.05 dB |
| ff_cold | 10 | 10 | 45.1 dB | 25.9 dB | 3.70 dB |

At tt, the RB cancellation ranges from 17.1 dB to 46.2 dB over the 16 codes, while the DSB noise figure moves only between 4.42 dB and 4.68 dB, because the other sources of noise then dominate (codes run).

![RB noise and noise figure against the trim code](datasheet_codes.png)

The crossings of process, passives, supply and temperature inside the specification's ranges were run by `make crossed` on commit 8e6c0d8. Their codes are taken from the table of `doc/notes/crossed-corners.md`, where the search of the `noise` bench found them.

| crossing | MOS | passives | VDD | temperature | RF2 code found |
|---|---|---|---|---|---|
| fs_typ | fs | typical | 1.2 V | 27 °C | 7 |
| sf_typ | sf | typical | 1.2 V | 27 °C | 7 |
| ff_low_hot | ff | typical | 1.08 V | 85 °C | 7 |
| ss_high_hot | ss | typical | 1.32 V | 85 °C | 7 |
| ss_bcs_cold | ss | bcs | 1.08 V | −40 °C | 11 |
| ff_wcs_cold | ff | wcs | 1.32 V | −40 °C | 4 |

## Electrical characteristics

The figures below come from the signoff run of commit de1b5f1, and each bench's run is in `build/signoff/tiara/spec/<bench>/<corner>/`. A value in italics was printed by the row's bench at a corner outside the row's own corners and is given for information only. The view names what was simulated. The extracted slice is the drawn I slice with its wiring capacitance, used for both channels, beside the schematics of the mixer, the LO drivers and `bias`. The status is signoff's own, in which "on the schematic" means that some cells of the bench have no layout yet.

### Specification

| row | limit | tt | ss_hot | ss_cold | ff_cold | view | bench | status |
|---|---|---|---|---|---|---|---|---|
| `function_tt` conversion gain at typical | 17 to 23 dB | 19.54 | _18.96_ | _18.93_ | _19.42_ | extracted slice | `conv` | met on the schematic |
| `conv_gain` voltage conversion gain | 17 to 23 dB | 19.54 | 18.96 | 18.93 | 19.42 | extracted slice | `conv` | met on the schematic |
| `s11` S11 at LO+20 MHz from a 100 ohm differential source | ≤ −10 dB | −17.33 | −15.00 | −14.80 | −16.17 | extracted slice | `conv` | met on the schematic |
| `power` supply power including the LO drivers | ≤ 40 mW | 36.75 | _23.30_ | _16.09_ | _62.86_ | extracted slice | `conv` | met on the schematic |
| `nf_dsb` DSB noise figure at a 10 MHz IF | ≤ 6 dB | 4.44 | 5.29 | 4.05 | 3.70 | extracted slice | `noise` | met on the schematic |
| `rb_cancel` RB noise at the combined output below its level at the main output alone | ≥ 12 dB | 46.23 | 38.64 | 40.87 | 45.07 | extracted slice | `noise` | met on the schematic |
| `rb_cancel_mismatch` RB noise cancellation in every sample of the fixed-seed mismatch run | ≥ 12 dB | 41.20 (worst of 20 samples) | — | — | — | extracted slice | `noise` | met on the schematic |
| `pm_main` phase margin of every main TIA loop | ≥ 50° | 125.5 | 90.6 | 90.7 | 88.1 | extracted slice | `loop` | met on the schematic |
| `pm_aux` phase margin of every auxiliary TIA loop at every trim code | ≥ 50° | 66.4 | 71.5 | 63.8 | 65.0 | extracted slice | `loop` | met on the schematic |
| `pm_cm` phase margin of every bias and common-mode feedback loop | ≥ 50° | 87.5 | 89.8 | 88.2 | 84.9 | extracted slice | `loop` | met on the schematic |
| `cm_settle` output common mode 1 us after the supply ramp | ≤ 50 mV | 2.75 | 5.25 | 4.98 | 4.26 | extracted slice | `startup` | met on the schematic |
| `iip3` in-band IIP3 | ≥ −3 dBm | 13.4 | 11.3 | 11.9 | 16.9 | model | `model` | met on the schematic |
| `model_gain_error` model conversion gain against the transistors | ≤ 0.5 dB | 0.01 | 0.02 | 0.01 | 0.02 | model | `model` | met on the schematic |
| `iip3_wide` lowest in-band IIP3 across a 1 to 20 MHz IF | ≥ 3 dBm (stretch) | 10.9 | 9.1 | 9.4 | 14.7 | model | `model` | met on the schematic (stretch) |
| `gain_2ghz` conversion gain at a 2 GHz LO against its 1 GHz value | ≤ 2 dB (stretch) | 0.53 | — | — | — | extracted slice | `conv2g` | met on the schematic (stretch) |

### Further checks of the design

| row | limit | tt | ss_hot | ss_cold | ff_cold | view | bench | status |
|---|---|---|---|---|---|---|---|---|
| `conv_gain_q` voltage conversion gain to the combined Q output | 17 to 23 dB | 19.56 | 18.98 | 18.95 | 19.44 | extracted slice | `conv` | met on the schematic |
| `iq_phase` phase of the Q output against the I output at 20 MHz IF for a tone above the LO | 85 to 95° | 90.0 | 90.0 | 90.0 | 90.0 | extracted slice | `conv` | met on the schematic |
| `gate_dc` largest distance of an LO gate's mean from VG over the conv window | ≤ 10 mV | 0.02 | 0.06 | 0.09 | 0.10 | extracted slice | `conv` | met on the schematic |
| `rf2_step_min` smallest RF2 step between adjacent codes in the direction of the trim | ≥ 1 % | 2.54 | 2.52 | 2.53 | 2.55 | extracted slice | `noise` | met on the schematic |
| `rf2_step_max` largest RF2 step between adjacent codes | ≤ 5 % | 3.92 | 3.87 | 3.89 | 3.95 | extracted slice | `noise` | met on the schematic |
| `inband_margin` least 180 + phase of every TIA loop wherever its loop gain exceeds one | ≥ 30° | 64.0 | 37.8 | 38.4 | 60.8 | extracted slice | `loop` | met on the schematic |
| `trim_code` RF2 code found by the trim search | 1 to 14 | 7 | 5 | 5 | 10 | extracted slice | `noise` | met on the schematic |
| `lnta_start` LNTA supply current 1 us after each supply ramp against its final value | ≤ 10 % | 0.84 | 4.28 | 4.78 | 0.21 | extracted slice | `startup` | met on the schematic |

Noise figures are `.noise` estimates of the clocked receiver with the switches of phase 0 held on. The four-path folding is applied as the factor 1 + 1/4.3 (1.233), and the 200 Ω reference source makes its noise at 290 K at every corner. The noise figure and the RB cancellation are taken at a 10 MHz IF.

## Linearity

IIP3 is taken on the Verilog-A baseband model of the receiver, with −30 dBm tones at LO+20 and LO+30 MHz and the IM3 product at LO+10 MHz. The `model` bench of the signoff run of commit de1b5f1 also compares the model's gain at 20 MHz IF with the transistors' at each corner. The transistor two-tone at tt is the two-tone record of `make twotone`, run on the extracted slice.

| corner | IIP3, IM3 at 10 MHz (model) | least IIP3 over 1 to 20 MHz (model) | gain, model / transistors | code | two-tone IIP3 (transistors) |
|---|---|---|---|---|---|
| tt | 13.4 dBm | 10.9 dBm | 19.53 / 19.54 dB (error 0.01 dB) | 7 | 11.6 dBm at code 7 |
| ss_hot | 11.3 dBm | 9.1 dBm | 18.94 / 18.96 dB (error 0.02 dB) | 5 | — |
| ss_cold | 11.9 dBm | 9.4 dBm | 18.92 / 18.93 dB (error 0.01 dB) | 5 | — |
| ff_cold | 16.9 dBm | 14.7 dBm | 19.40 / 19.42 dB (error 0.02 dB) | 10 | — |

The curves below are the model's at each corner (signoff run of commit de1b5f1). In the IIP3 plot, each point is the IIP3 of a tone pair whose IM3 product falls at the frequency given. The line joins the pairs of the in-band sweep, whose tones are 1 MHz apart, and the lone points are pairs whose tones are 10 MHz apart.

![Conversion gain against IF](datasheet_gain_if.png)

![IIP3 against IF](datasheet_iip3_if.png)

## Area

Only the I slice is drawn. Its area is the figure `slice.area_um2` of the slice signoff run. The mixer, the LO drivers and `bias` are not drawn yet, so their areas are estimates. Each is the summed W × L of its MOS, rppd and MIM devices in `build/netlist/<cell>.spice`, scaled by the drawn slice's ratio of drawn area to device area (146,336 µm² against 62,085 µm², so 2.36). The estimate of the receiver leaves out pads and the wiring between the blocks.

| part | area (µm²) | source |
|---|---|---|
| I slice, drawn | 146,336 | bounding box of the drawn layout (`slice.area_um2`) |
| Q slice, the same cell | 146,336 | as the I slice |
| mixer, estimated | 62,987 | 26,723 µm² of devices × 2.36 |
| LO drivers, estimated | 19,379 | 8,222 µm² of devices × 2.36 |
| bias, estimated | 12,734 | 5,403 µm² of devices × 2.36 |
| receiver, estimated | 387,772 | sum of the above |

![Drawn I slice](slice_layout.png)

The + and − halves of the slice are mirror images about the vertical axis. The MIM capacitors (LNTA
couplings, CF1 and CF2) are placed at the outer edges, and the combiner on the axis is interdigitated.

## Runs

Every figure above names the run that made it. The signoff runs are named by the commit that was checked
out when `make datasheet` wrote this file, so you should run `make datasheet` right after `make test` on
the same checkout.

| run | what it is | folder | written | verdict |
|---|---|---|---|---|
| signoff run of commit de1b5f1 | `signoff run signoff/tiara.toml` (`make test`) | `build/signoff/tiara` | 2026-12-20 16:32 UTC | SIGNOFF PASS |
| slice signoff run | `signoff run signoff/slice.toml` (`make test`) | `build/signoff/slice` | 2026-12-20 15:02 UTC | SIGNOFF PASS |
| codes run | `signoff sim signoff/tiara.toml codes` (`make datasheet`) | `build/signoff/tiara.sim.codes` | 2026-12-20 15:54 UTC | not a sign-off |
| two-tone record | `signoff sim signoff/tiara.toml twotone --corner tt` (`make twotone`) | `build/signoff/tiara.sim.twotone` | 2026-12-20 15:56 UTC | not a sign-off |
| crossed corners | `make crossed` on commit 8e6c0d8, recorded in `doc/notes/crossed-corners.md` | | | |
