<!-- Written by make datasheet (doc/datasheet.tcl) at commit b35bb100075a from the signoff run of commit b35bb100075a in build/signoff/tiara, the slice signoff run in build/signoff/slice, the codes run in build/signoff/tiara.sim.codes, the two-tone record in build/signoff/tiara.sim.twotone.tt and build/signoff/tiara.sim.twotone.ss_hot and build/signoff/tiara.sim.twotone.ss_cold, and the crossed corners of make crossed on commit 8e6c0d8. Edit doc/datasheet.md.in, not this file. -->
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
| RFP, RFN | in | RF input. It must be driven from a floating 100 Ω differential source, because the input sits at the baseband common mode inside. |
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
| LO frequency | 1 GHz, at which every specified row holds. A 2 GHz LO converts at tt (the stretch row `gain_2ghz`), but at 1.08 V (ss_hot, ss_cold) the LO drivers do not pass it, so the receiver does not convert there. |
| LO drive | four 25 % phases, 0 to VDD, from 50 Ω with 30 ps edges in the testbenches |
| IF | 1 to 20 MHz |
| source | 100 Ω differential and floating, for example a balun's secondary with its centre tap left open, as in the testbenches |
| output load | 0.5 pF on each output pin in the testbenches |

With 1 nF coupling capacitors to a grounded source, the output common mode is not within 50 mV of its
final value 1 µs after a fast supply ramp at ff_cold.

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

At tt, RF2 is 647 Ω at code 0 and 403 Ω at code 15. Every step between adjacent codes lies between 2.52 % and 3.95 % at every corner, as the `noise` bench of the signoff run of commit b35bb100075a read RF2 in place.

The table gives the code of least RB noise at each corner from the codes run, in which the `codes` bench runs all 16 codes, and beside it the code that the search of the `noise` bench found in the signoff run of commit b35bb100075a. The fifth column is the cancellation that remains if the part is left at tt's code.

| corner | code found by the search (`noise`) | code of least RB noise (`codes`) | RB cancellation at that code | RB cancellation at code 5 (tt's code) | DSB NF at that code |
|---|---|---|---|---|---|
| tt | 5 | 5 | 45.5 dB | 45.5 dB | 4.19 dB |
| ss_hot | 5 | 5 | 37.7 dB | 37.7 dB | 5.32 dB |
| ss_cold | 6 | 6 | 39.5 dB | 36.3 dB | 4.14 dB |
| ff_cold | 7 | 7 | 45.6 dB | 30.9 dB | 3.36 dB |

At tt, the RB cancellation ranges from 17.7 dB to 45.5 dB over the 16 codes, while the DSB noise figure moves only between 4.17 dB and 4.34 dB, because the other sources of noise then dominate (codes run).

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

The figures below come from the signoff run of commit b35bb100075a, and each bench's run is in `build/signoff/tiara/spec/<bench>/<corner>/`. A value in italics was printed by the row's bench at a corner outside the row's own corners and is given for information only. The view names what was simulated. The extracted slice is the drawn I slice with its wiring capacitance, used for both channels, beside the schematics of the mixer, the LO drivers and `bias`. The status is signoff's own, in which "on the schematic" means that some cells of the bench have no layout yet.

### Specification

| row | limit | tt | ss_hot | ss_cold | ff_cold | view | bench | status |
|---|---|---|---|---|---|---|---|---|
| `function_tt` conversion gain at typical | 17 to 23 dB | 19.81 | _18.96_ | _18.76_ | _19.79_ | extracted slice | `conv` | met on the schematic |
| `conv_gain` voltage conversion gain | 17 to 23 dB | 19.81 | 18.96 | 18.76 | 19.79 | extracted slice | `conv` | met on the schematic |
| `s11` S11 at LO+20 MHz from a 100 ohm differential source | ≤ −10 dB | −17.29 | −15.25 | −14.95 | −16.04 | extracted slice | `conv` | met on the schematic |
| `power` supply power including the LO drivers | ≤ 40 mW | 36.80 | _23.25_ | _16.04_ | _62.87_ | extracted slice | `conv` | met on the schematic |
| `nf_dsb` DSB noise figure at a 10 MHz IF | ≤ 6 dB | 4.19 | 5.32 | 4.14 | 3.36 | extracted slice | `noise` | met on the schematic |
| `rb_cancel` RB noise at the combined output below its level at the main output alone | ≥ 12 dB | 45.55 | 37.72 | 39.51 | 45.64 | extracted slice | `noise` | met on the schematic |
| `rb_cancel_mismatch` RB noise cancellation in every sample of the fixed-seed mismatch run | ≥ 12 dB | 41.42 (worst of 20 samples) | — | — | — | extracted slice | `noise` | met on the schematic |
| `pm_main` phase margin of every main TIA loop | ≥ 50° | 125.5 | 90.7 | 92.0 | 88.3 | extracted slice | `loop` | met on the schematic |
| `pm_aux` phase margin of every auxiliary TIA loop at every trim code | ≥ 50° | 66.4 | 71.5 | 63.8 | 64.9 | extracted slice | `loop` | met on the schematic |
| `pm_cm` phase margin of every bias and common-mode feedback loop | ≥ 50° | 87.0 | 89.8 | 88.4 | 84.0 | extracted slice | `loop` | met on the schematic |
| `cm_settle` output common mode 1 us after the supply ramp | ≤ 50 mV | 2.52 | 4.42 | 4.16 | 4.05 | extracted slice | `startup` | met on the schematic |
| `iip3` in-band IIP3 | ≥ −3 dBm | 11.3 | 9.8 | 6.5 | 13.6 | model | `model` | met on the schematic |
| `model_gain_error` model conversion gain against the transistors | ≤ 0.5 dB | 0.00 | 0.05 | 0.03 | 0.00 | model | `model` | met on the schematic |
| `iip3_wide` lowest in-band IIP3 across a 1 to 20 MHz IF | ≥ 3 dBm (stretch) | 10.5 | 9.7 | 5.9 | 13.2 | model | `model` | met on the schematic (stretch) |
| `gain_2ghz` conversion gain at a 2 GHz LO against its 1 GHz value | ≤ 2 dB (stretch) | 0.47 | — | — | — | extracted slice | `conv2g` | met on the schematic (stretch) |
| `logic_failures` failed checks of the self-checking bench of the start-up trim search around a behavioural model of the residual | ≤ 0 checks | — | — | — | — | — | `logic` | not built yet (`signoff/pending`) |
| `logic_reset` outputs of the start-up trim search that are unknown after reset | ≤ 0 outputs | — | — | — | — | — | `logic` | not built yet (`signoff/pending`) |
| `flow_violations` routing violations of the start-up trim search after the kit's stock OpenROAD flow | ≤ 0 violations | — | — | — | — | — | `flow` | not built yet (`signoff/pending`) |
| `flow_setup_slow` worst setup slack of the routed start-up trim search at the slow corner with a 5 % derate | ≥ 0 ns | — | — | — | — | — | `flow` | not built yet (`signoff/pending`) |
| `flow_setup_fast` worst setup slack of the routed start-up trim search at the fast corner with a 5 % derate | ≥ 0 ns | — | — | — | — | — | `flow` | not built yet (`signoff/pending`) |
| `flow_hold_slow` worst hold slack of the routed start-up trim search at the slow corner with a 5 % derate | ≥ 0 ns | — | — | — | — | — | `flow` | not built yet (`signoff/pending`) |
| `flow_hold_fast` worst hold slack of the routed start-up trim search at the fast corner with a 5 % derate | ≥ 0 ns | — | — | — | — | — | `flow` | not built yet (`signoff/pending`) |
| `trim_code_error` code set by the start-up trim against the code of the noise search in the same run | ≤ 1 | — | — | — | — | — | `trim` | not built yet (`signoff/pending`) |
| `trim_code_error_mismatch` code set by the start-up trim against the code of the noise search | ≤ 1 | — | — | — | — | — | `trim` | not built yet (`signoff/pending`) |
| `trim_cancel` RB noise cancellation at the code set by the start-up trim | ≥ 12 dB | — | — | — | — | — | `trim` | not built yet (`signoff/pending`) |

### Further checks of the design

| row | limit | tt | ss_hot | ss_cold | ff_cold | view | bench | status |
|---|---|---|---|---|---|---|---|---|
| `conv_gain_q` voltage conversion gain to the combined Q output | 17 to 23 dB | 19.83 | 18.99 | 18.79 | 19.81 | extracted slice | `conv` | met on the schematic |
| `iq_phase` phase of the Q output against the I output at 20 MHz IF for a tone above the LO | 85 to 95° | 90.0 | 90.0 | 90.0 | 90.0 | extracted slice | `conv` | met on the schematic |
| `switch_overdrive` on-level overdrive of the I switches in the conv window: the gates' mean high level less the baseband nodes' level and the held switch's threshold | ≥ 0.25 V | 0.59 | 0.45 | 0.42 | 0.73 | extracted slice | `conv` | met on the schematic |
| `code_error` null of the switching receiver against the held receiver's | ≤ 1 | 0 | 0 | 0 | 0 | extracted slice | `conv` | met on the schematic |
| `lo_start_vgs` largest gate-source voltage of any mixer switch with the LO started from rest and no initial conditions | ≤ 1.65 V | 1.18 | 1.08 | 1.09 | 1.28 | extracted slice | `lo_start` | met on the schematic |
| `lo_start_vgd` largest gate-drain voltage of any mixer switch with the LO started from rest and no initial conditions | ≤ 1.65 V | 1.18 | 1.08 | 1.09 | 1.28 | extracted slice | `lo_start` | met on the schematic |
| `rf2_step_min` smallest RF2 step between adjacent codes in the direction of the trim | ≥ 1 % | 2.54 | 2.52 | 2.53 | 2.55 | extracted slice | `noise` | met on the schematic |
| `rf2_step_max` largest RF2 step between adjacent codes | ≤ 5 % | 3.92 | 3.87 | 3.89 | 3.95 | extracted slice | `noise` | met on the schematic |
| `inband_margin` least distance of the phase from -180 deg of every TIA loop wherever its loop gain exceeds one | ≥ 30° | 64.0 | 38.1 | 40.7 | 60.8 | extracted slice | `loop` | met on the schematic |
| `trim_code` RF2 code found by the trim search | 1 to 14 | 5 | 5 | 6 | 7 | extracted slice | `noise` | met on the schematic |
| `lnta_start` LNTA supply current 1 us after each supply ramp against its final value | ≤ 10 % | 0.77 | 4.24 | 4.47 | 0.21 | extracted slice | `startup` | met on the schematic |

Noise figures are `.noise` estimates of the clocked receiver with the switches of phase 0 held on. The four-path folding is applied as the factor 1 + 1/4.3 (1.233), and the 200 Ω reference source makes its noise at 290 K at every corner. The noise figure and the RB cancellation are taken at a 10 MHz IF.

Power is specified at tt alone. The op-amps' inverters sit at their trip points, so their current follows VDD − VTN − |VTP| of the corner, and the supply power of the receiver, LO drivers included, is largest at ff_cold: 62.9 mW in the `conv` run of the signoff run of commit b35bb100075a. The table of rows gives it at every corner. Current control of the op-amps is not part of this design.

The mixer switches' thin oxide is rated at VGS ≤ 1.65 V at 125 °C (SG13G2 process specification, section 2.1). With the LO started from rest and no initial conditions (`lo_start`), the largest VGS of any switch is 1.277 V (ff_cold) and the largest VGD 1.277 V (ff_cold), because the gate bias sets each gate's low level from the first LO pulse on.

## Linearity

IIP3 is taken on the Verilog-A baseband model of the receiver, with −30 dBm tones at LO+20 and LO+30 MHz and the IM3 product at LO+10 MHz. The `model` bench of the signoff run of commit b35bb100075a also compares the model's gain at 20 MHz IF with the transistors' at each corner. The transistor two-tones at tt, ss_hot and ss_cold are the two-tone record of `make twotone`, run on the extracted slice. The IM3 phase is taken against 2 phase(f1) − phase(f2) of the tones at the I output, 0° for an expansive and 180° for a compressive third order.

| corner | IIP3, IM3 at 10 MHz (model) | IM3 phase (model) | least IIP3 over 1 to 20 MHz (model) | gain, model / transistors | code | two-tone IIP3 and IM3 phase (transistors) |
|---|---|---|---|---|---|---|
| tt | 11.3 dBm | −128° | 10.5 dBm | 19.81 / 19.81 dB (error 0.00 dB) | 5 | 11.9 dBm, −127° at code 5 |
| ss_hot | 9.8 dBm | 178° | 9.7 dBm | 18.91 / 18.96 dB (error 0.05 dB) | 5 | 9.1 dBm, 168° at code 5 |
| ss_cold | 6.5 dBm | 132° | 5.9 dBm | 18.74 / 18.76 dB (error 0.03 dB) | 6 | 6.7 dBm, 136° at code 6 |
| ff_cold | 13.6 dBm | −134° | 13.2 dBm | 19.78 / 19.79 dB (error 0.00 dB) | 7 | — |

The curves below are the model's at each corner (signoff run of commit b35bb100075a). In the IIP3 plot, each point is the IIP3 of a tone pair whose IM3 product falls at the frequency given. The line joins the pairs of the in-band sweep, whose tones are 1 MHz apart, and the lone points are pairs whose tones are 10 MHz apart.

![Conversion gain against IF](datasheet_gain_if.png)

![IIP3 against IF](datasheet_iip3_if.png)

## Area

Only the I slice is drawn. Its area is the figure `slice.area_um2` of the slice signoff run. The mixer, the LO drivers and `bias` are not drawn yet, so their areas are estimates. Each is the summed W × L of its MOS, rppd and MIM devices in `build/netlist/<cell>.spice`, scaled by the drawn slice's ratio of drawn area to device area (146,336 µm² against 62,085 µm², so 2.36). The estimate of the receiver leaves out pads and the wiring between the blocks.

| part | area (µm²) | source |
|---|---|---|
| I slice, drawn | 146,336 | bounding box of the drawn layout (`slice.area_um2`) |
| Q slice, the same cell | 146,336 | as the I slice |
| mixer, estimated | 62,987 | 26,723 µm² of devices × 2.36 |
| LO drivers, estimated | 25,015 | 10,613 µm² of devices × 2.36 |
| bias, estimated | 14,006 | 5,942 µm² of devices × 2.36 |
| receiver, estimated | 394,680 | sum of the above |

![Drawn I slice](slice_layout.png)

The + and − halves of the slice are mirror images about the vertical axis. The MIM capacitors (LNTA
couplings, CF1 and CF2) are placed at the outer edges, and the combiner on the axis is interdigitated.

## Runs

Every figure above names the run that made it, and the table gives the commit of each run. `make test`,
`make datasheet` and `make twotone` record the commit and the state of the tree before their runs start,
beside the run folders in `build/signoff/`. The generator refuses a run of another commit than the one
checked out, a run made from a tree with uncommitted changes to tracked files, and a `codes` or two-tone
run that started before the tiara sign-off report was written. Such a run may have shared the cores
with the sign-off, and a run of another tree does not describe the checked-out design. You should therefore run `make test`, then `make twotone` and
`make datasheet`, on one clean checkout. `DATASHEET_ALLOW_DIRTY=1` accepts a dirty tree, and the table
then marks the runs made from it. The crossed corners are recorded in their note with the commit of
their run.

| run | what it is | commit | folder | started | written | verdict |
|---|---|---|---|---|---|---|
| signoff run of commit b35bb100075a | `signoff run signoff/tiara.toml` (`make test`) | b35bb100075a | `build/signoff/tiara` | 2026-12-21 00:46 UTC | 2026-12-21 01:12 UTC | SIGNOFF OPEN |
| slice signoff run | `signoff run signoff/slice.toml` (`make test`) | b35bb100075a | `build/signoff/slice` | 2026-12-21 00:46 UTC | 2026-12-21 00:47 UTC | SIGNOFF PASS |
| codes run | `signoff sim signoff/tiara.toml codes` (`make datasheet`) | b35bb100075a | `build/signoff/tiara.sim.codes` | 2026-12-21 01:13 UTC | 2026-12-21 01:14 UTC | not a sign-off |
| two-tone record at tt | `signoff sim signoff/tiara.toml twotone --corner tt` (`make twotone`) | b35bb100075a | `build/signoff/tiara.sim.twotone.tt` | 2026-12-21 01:13 UTC | 2026-12-21 01:37 UTC | not a sign-off |
| two-tone record at ss_hot | `signoff sim signoff/tiara.toml twotone --corner ss_hot` (`make twotone`) | b35bb100075a | `build/signoff/tiara.sim.twotone.ss_hot` | 2026-12-21 01:13 UTC | 2026-12-21 01:31 UTC | not a sign-off |
| two-tone record at ss_cold | `signoff sim signoff/tiara.toml twotone --corner ss_cold` (`make twotone`) | b35bb100075a | `build/signoff/tiara.sim.twotone.ss_cold` | 2026-12-21 01:13 UTC | 2026-12-21 01:34 UTC | not a sign-off |
| crossed corners | `make crossed`, recorded in `doc/notes/crossed-corners.md` | 8e6c0d8 | | | | |
