# tiara-null

tiara-null is a quadrature mixer-first receiver front end for sub-2 GHz radios on IHP SG13G2 thin-oxide
MOS at 1.2 V. A passive four-path mixer with 25 % LO phases sets the 100 Ω differential input match
through the matching resistor RB of each main TIA. An auxiliary path, an LNTA that senses the same
baseband node into a second TIA, sees the thermal noise of RB with the opposite sign to the signal, so
the crossed combiner cancels that noise while the signal adds. A 4-bit rppd trim of the auxiliary
feedback resistor RF2 (pins D0 to D3) holds the cancellation across process, supply and temperature.
Every active circuit except the LO drivers works at baseband, built from inverters.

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

## Results

The tables come from the CI run of commit b35bb10 (`.ci/run` on a clean clone with an empty HOME,
1619 s (26 min) of wall time and 161 CPU-minutes on 8 cores), at the four locked corners: tt (1.2 V, 27 °C),
ss_hot (1.08 V, 85 °C, passives wcs), ss_cold (1.08 V, −40 °C, wcs) and ff_cold (1.32 V, −40 °C, bcs).
The I slice is simulated from its layout, extracted with its wiring capacitance, in both channels of the
receiver (the Q slice is the same cell). The mixer, the LO drivers and `bias` are the schematic with
estimated wire loads. The IIP3 rows are taken on the Verilog-A baseband model, whose parameters the
`model` bench takes from block runs of the extracted slice and the mixer at the same corner
(`doc/notes/model.md`). `signoff run signoff/slice.toml` gives SIGNOFF PASS. `signoff run
signoff/tiara.toml` gives SIGNOFF OPEN: every row below is met, and the open items are the rows of the
start-up trim, which is not built yet and stands in `signoff/pending`. The datasheet, `doc/datasheet.md`,
gives every row at every corner from the same run. It was written from the runs of b35bb10 (`make test`,
then `make twotone` and `make datasheet` on the same clean clone) by the `doc/datasheet.tcl` committed
with it, which differs from b35bb10's in listing the rows of parts not built yet, so it ran with
`DATASHEET_ALLOW_DIRTY=1`.

The limits were copied again after that run, and the stretch row `gain_2ghz` now runs at every corner.
The CI run of commit 845ea95 (1411 s of wall time, 154 CPU-minutes, the same verdicts) gave it 0.47 dB
at tt and 0.10 dB at ff_cold. At ss_hot and ss_cold the LO drivers do not pass a 2 GHz LO (in that
run's `conv2g` waveforms G0 swings from 0.541 V to 0.556 V at ss_hot, with the baseband at 0.492 V), so
no switch turns on. The gain at 2 GHz read −117.7 dB and −144.7 dB there, and the row prints unmet but,
as a stretch row, gates nothing.

| row | limit | worst | at | bench | view | status |
|---|---|---|---|---|---|---|
| `function_tt` conversion gain at tt | 17 to 23 dB | 19.81 dB | tt | `conv` | extracted I slice | met |
| `conv_gain` conversion gain, I output | 17 to 23 dB | 18.76 dB | ss_cold | `conv` | extracted I slice | met |
| `conv_gain_q` conversion gain, Q output | 17 to 23 dB | 18.79 dB | ss_cold | `conv` | extracted I slice | met |
| `iq_phase` Q against I | 85° to 95° | 89.98° | tt | `conv` | extracted I slice | met |
| `s11` at LO+20 MHz | ≤ −10 dB | −14.95 dB | ss_cold | `conv` | extracted I slice | met |
| `power` at 1 GHz LO, LO drivers included | ≤ 40 mW | 36.80 mW | tt | `conv` | extracted I slice | met |
| `switch_overdrive` on-level overdrive of the I switches | ≥ 0.25 V | 0.419 V | ss_cold | `conv` | extracted I slice | met |
| `code_error` switching null against the held null, 10 MHz pilot | ≤ 1 code | 0.43 | ff_cold | `conv` | extracted I slice | met |
| `lo_start_vgs` largest switch VGS, LO started from rest | ≤ 1.65 V | 1.277 V | ff_cold | `lo_start` | extracted I slice | met |
| `lo_start_vgd` largest switch VGD, LO started from rest | ≤ 1.65 V | 1.277 V | ff_cold | `lo_start` | extracted I slice | met |
| `nf_dsb` DSB NF at 10 MHz (estimate), source at 290 K | ≤ 6 dB | 5.32 dB | ss_hot | `noise` | extracted I slice | met |
| `rb_cancel` RB noise cancellation | ≥ 12 dB | 37.7 dB | ss_hot | `noise` | extracted I slice | met |
| `rb_cancel_mismatch` 20 fixed-seed samples | ≥ 12 dB | 41.4 dB | tt sample 10 | `noise` | extracted I slice | met |
| `trim_code` RF2 code found | 1 to 14 | 5 to 7 | tt, ff_cold | `noise` | extracted I slice | met |
| `rf2_step_min` smallest RF2 step | ≥ 1 % | 2.52 % | ss_hot | `noise` | extracted I slice | met |
| `rf2_step_max` largest RF2 step | ≤ 5 % | 3.95 % | ff_cold | `noise` | extracted I slice | met |
| `pm_main` main TIA loops | ≥ 50° | 88.3° | ff_cold | `loop` | extracted I slice | met |
| `pm_aux` aux TIA loops, all 16 codes | ≥ 50° | 63.8° | ss_cold | `loop` | extracted I slice | met |
| `inband_margin` least distance of the phase from −180° where the loop gain exceeds 1 | ≥ 30° | 38.1° | ss_hot | `loop` | extracted I slice | met |
| `pm_cm` bias common-mode loop | ≥ 50° | 84.0° | ff_cold | `loop` | extracted I slice | met |
| `cm_settle` output common mode after ramps of 100 ns, 5 µs, 50 µs | ≤ 50 mV | 4.42 mV | ss_hot | `startup` | extracted I slice | met |
| `lnta_start` LNTA current 1 µs after the ramps | ≤ 10 % | 4.47 % | ss_cold | `startup` | extracted I slice | met |
| `gain_2ghz` (stretch) gain at 2 GHz against 1 GHz | ≤ 2 dB | 0.47 dB | tt | `conv2g` | extracted I slice | met |
| `iip3` in-band IIP3, tones at LO+20 and LO+30 MHz | ≥ −3 dBm | 6.50 dBm | ss_cold | `model` | model | met |
| `iip3_wide` (stretch) lowest IIP3 across a 1 to 20 MHz IF | ≥ +3 dBm | 5.86 dBm | ss_cold | `model` | model | met |
| `model_gain_error` model against transistor gain, 20 MHz IF | ≤ 0.5 dB | 0.053 dB | ss_hot | `model` | model and extracted I slice | met |
| `slice_main_gain` slice alone, main path at 20 MHz | 13 to 16.5 dB | 14.0 dB | ff_cold | `slice_gain` | extracted I slice | met |

The same run gives these figures at each corner.

| figure | tt | ss_cold | ss_hot | ff_cold | bench |
|---|---|---|---|---|---|
| RF2 code found by the trim search | 5 | 6 | 5 | 7 | `noise`, `conv`, `loop` |
| held null / switching null at 10 MHz (fractional code) | 4.72 / 4.55 | 5.71 / 5.74 | 5.28 / 5.08 | 6.69 / 6.26 | `conv` |
| conversion gain, I output (dB) | 19.81 | 18.76 | 18.96 | 19.79 | `conv` |
| S11 (dB) | −17.29 | −14.95 | −15.25 | −16.04 | `conv` |
| supply power (mW) | 36.80 | 16.04 | 23.25 | 62.87 | `conv` |
| on-level overdrive of the I switches (V) | 0.586 | 0.419 | 0.450 | 0.732 | `conv` |
| DSB NF, folding 1 + 1/4.3 applied (dB) | 4.19 | 4.14 | 5.32 | 3.36 | `noise` |
| RB cancellation (dB) | 45.5 | 39.5 | 37.7 | 45.6 | `noise` |
| switching baseband side, slope with RB on every node (Ω) | 114.2 | 130.9 | 130.4 | 108.7 | `noise` |
| switch resistance, held / switching (Ω) | 7.5 / 7.1 | 9.7 / 15.5 | 10.8 / 15.2 | 5.9 / 4.3 | `noise` |
| largest output offset from VCM (mV) | 7.2 | 4.1 | 1.5 | 10.9 | `noise` |
| pm_main / pm_aux / least in-band margin (°) | 125.5 / 66.4 / 64.0 | 92.0 / 63.8 / 40.7 | 90.7 / 71.5 / 38.1 | 88.3 / 64.9 / 60.8 | `loop` |
| op-amp gain at 30 MHz in the main TIA (dB) | 48.9 | 45.0 | 42.4 | 54.4 | `loop` |
| largest switch VGS / VGB with the LO started from rest (V) | 1.182 / 1.730 | 1.089 / 1.589 | 1.081 / 1.576 | 1.277 / 1.877 | `lo_start` |
| IIP3, tones at LO+20 and LO+30 MHz (dBm) | 11.33 | 6.50 | 9.77 | 13.56 | `model` (model) |
| IM3 phase against 2 phase(f1) − phase(f2) (°) | −127.8 | 131.9 | 177.5 | −134.3 | `model` (model) |
| lowest IIP3 across a 1 to 20 MHz IF (dBm) | 10.48 | 5.86 | 9.71 | 13.19 | `model` (model) |
| conversion gain, model / transistors (dB) | 19.81 / 19.81 | 18.74 / 18.76 | 18.91 / 18.96 | 19.78 / 19.79 | `model` |
| S11, model / transistors (dB) | −17.09 / −17.28 | −14.84 / −14.95 | −15.08 / −15.25 | −16.28 / −16.04 | `model` |

The trim search of every bench runs on the receiver with phase 0 held on. Its source resistance per
baseband side is measured on the switching mixer, as the slope between two drive levels with every
baseband node ending in RB (`doc/notes/switching-side.md`), and `conv` checks the code it finds against
the switching receiver with a 10 MHz pilot current across RB. The switch gates' low level is set by a
restore NMOS from the first LO pulse on, so that a start from rest stays under the kit's thin-oxide
rating of 1.65 V (`doc/notes/lo-start.md`).

The drawn I slice measures 746.8 µm × 195.9 µm (`slice.area_um2` = 146,336 µm²). The + and − halves are
mirror images about the vertical axis, the MIM capacitors (LNTA couplings, CF1, CF2) sit at the outer
edges, and the combiner on the axis is interdigitated. The picture is written by `make picture`.

![I slice layout](doc/slice_layout.png)

The crossings of process, passives, supply and temperature are recorded in
`doc/notes/crossed-corners.md` (`make crossed`, outside CI), from the design before the LO gate bias
and switching side changes.

The transistor two-tone records (`make twotone`: the `conv` transient of the receiver with two −30 dBm
tones at LO+20 and LO+30 MHz, a 100 ns window after 150 ns of settling, 5 ps steps and reltol 1e-4) were
run on the same clean clone of b35bb10 after its CI run. They give the IIP3 and the IM3 phase against
2 phase(f1) − phase(f2) of the tones beside the model of the CI run:

| corner | transistors | model | apart |
|---|---|---|---|
| tt | +11.89 dBm, −127.2° | +11.33 dBm, −127.8° | 0.56 dB, 0.6° |
| ss_hot | +9.06 dBm, 168.1° | +9.77 dBm, 177.5° | 0.71 dB, 9.4° |
| ss_cold | +6.66 dBm, 135.9° | +6.50 dBm, 131.9° | 0.16 dB, 4.0° |

All three lie inside the agreement limit of 3 dB and 90° that `doc/notes/model.md` states. ss_cold,
where the model's IIP3 is now lowest, was added to the record beside tt and ss_hot.

CI also runs the planted faults in `tests/faults/`, each a patch applied to a copy of the project, whose
first lines say what it breaks. In the same run, `short_rhp_zero` (RZ of the op-amp shorted, in the schematic and the layout) left `pm_aux` at 35.8° (ff_cold); `lnta_source_to_rail` (the sources of both LNTA devices on the rails, so that R3 and R4 degenerate nothing) took the model's IIP3 down to −19.5 dBm (ss_hot), because the model follows the faulty slice; and `lnta_degeneration_quarter` (R3 and R4 drawn at a quarter of their length) ran the trim out to code 15 and left 6.4 to 7.4 dB of RB cancellation. `signoff/slice.toml` holds the layout fault
`open_trim_via`, which LVS catches.

Every figure above comes from the run named in its row: the bench, the corner and the view. Noise
figures are `.noise` estimates of a clocked circuit with phase 0 held on, with the four-path folding
applied as the factor 1 + 1/4.3 and the 200 Ω reference making its noise at 290 K, and they say so. The
`noise`, `loop`, `conv` and `model` benches first find the RF2 code by the least RB noise at the combined
output (coarse then fine), as the start-up trim would. The design notes are indexed in
`doc/notes/README.md`, and the review findings with their covering tests in `doc/design_review.rst`.

### CI time

CI stays inside its 30-minute aim: `.ci/run` of b35bb10 printed a wall time of 1619 s and a CPU time of
9699 s (161 min), of which `signoff run signoff/tiara.toml` took 1070 s for its rows and 522 s for the
three planted faults, while `signoff run signoff/slice.toml` ran beside it. The longest runs were, in
minutes from each run's start to its last output, several ngspice sharing the eight cores:

| bench | corner | minutes |
|---|---|---|
| `startup` (three ramps at once, up to 70 µs each) | ss_cold, ff_cold, ss_hot, tt | 11.8, 8.4, 3.0, 2.5 |
| `conv` (the 125 ns transient with the pilot, and the held pilot sweep at once) | ff_cold, tt, ss_cold, ss_hot | 7.2, 6.1, 5.3, 4.9 |
| `model` (the 75 ns `conv` transient, the slice and mixer block runs at once, then the model) | tt, ff_cold, ss_cold, ss_hot | 6.3, 6.1, 5.9, 5.6 |
| `conv2g` (1 GHz and 2 GHz transients at once) | tt | 6.1 |
| `lo_start` | tt, ff_cold, ss_cold, ss_hot | 3.4, 2.3, 1.9, 1.8 |
| `loop` (five decks at once) | ff_cold, ss_cold, ss_hot, tt | 2.2, 1.9, 1.7, 1.7 |
| `noise` | each corner and each of the 20 samples | 0.6 to 1.1 |

What each change saved, how each figure moved and the earlier CI runs are in `doc/notes/ci-time.md`.

## Setting up

You need the IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk` by default), ngspice 45, xschem, Magic,
netgen and KLayout (which `signoff` runs for DRC and LVS), OpenVAF for the model, tclsh with tcllib,
GNU make, and the project's sign-off tool `signoff`. Then:

```
make        # netlist the cells, draw and extract the slice, build the model, and run conv, noise, loop, startup, lo_start and model at typical
make test   # what CI runs: the same builds, the measurement and model tests, then signoff run on every configuration
```

`make` starts its six benches at tt in one `signoff sim` and prints each bench's progress lines as it
runs, then signoff's table (334 s of wall time on the tree of b35bb10 with its builds in place, beside three
running two-tone records). `make twotone` runs the recorded transistor two-tones at tt,
ss_hot and ss_cold, and `make crossed` the benches at six crossed corners. Both are too long for CI.
`make model` compiles the Verilog-A modules into `build/model/`. `make datasheet` writes
`doc/datasheet.md` and its plots (it runs the `codes` bench at the four corners first, and installs
Debian's `gnuplot-nox` if gnuplot is missing); run `make test`, then `make twotone` and `make datasheet`
on one clean checkout, because the generator refuses runs of another commit or older than the sign-off.
`make layout` draws the I slice into `build/layout/slice.gds`,
`make extract` extracts it, and `make picture` redraws `doc/slice_layout.png` (it needs `$PYTHON_EXE`
with the klayout module).

`signoff` is the sign-off of this project. Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the list in `signoff/pending`, which CI prints.

## Ports

| port | direction | function |
|---|---|---|
| RFP, RFN | in | RF input, driven from a floating 100 Ω differential source (a balun's secondary with its centre tap left open, as in the testbenches), because the input sits at the baseband common mode inside |
| LO0 to LO3 | in | 25 % LO phases, LOk high during the k-th quarter of the period, 0 to VDD |
| OUTIP, OUTIN | out | combined I output |
| OUTQP, OUTQN | out | combined Q output, 90° ahead of I for a tone above the LO |
| D0 to D3 | in | RF2 code, D0 the least significant bit; RF2 falls as the code rises |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Layout of the project

| folder | contents |
|---|---|
| `xschem/` | one schematic per block: `mixer`, `lo_driver`, `bias`, and `slice` built from `tia_main`, `tia_aux`, `opamp3`, `lnta`, `rf2_trim` and `combiner` |
| `spice/rx.spice` | the receiver top level, hand-written SPICE over the cells |
| `model/` | the Verilog-A baseband model: `mixer_bb`, `opamp_bb` and `lnta_bb`, and `channel.spice`, which builds the model receiver `rx_bb` and its slice `slice_bb` from them |
| `benches/` | `conv`, `noise`, `loop`, `startup`, `lo_start` and `model` (Tcl command benches over the receiver), `slice_gain` (plain deck of the slice), and block decks in `benches/blocks/` |
| `meas/` | the measurements: single-bin DFT, S11, phase margin, noise figure, IIP3, the phase of IM3, the fits of the model's parameters, the trim null, switch resistance and the oxide stress of MOS terminals |
| `tests/` | tcltest cases of the measurements, of the model and of its parameter fits, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `layout/` | `slice.tcl`, the Magic Tcl script that draws the I slice; `fingers.tcl`, which merges the MOS fingers of its extraction for simulation; `picture.py`, the KLayout script of the layout picture |
| `signoff/` | `tiara.toml` (the receiver) and `slice.toml` (the drawn slice), the locked limits they include, and `pending` |
| `crossed/` | `crossed.toml`, the benches at crossed corners, run by `make crossed` |
| `doc/` | `datasheet.md`, the user guide with its plots, written by `make datasheet` (`datasheet.tcl` from `datasheet.md.in`); `design_review.rst`; and `notes/`, one note per design failure with its cause and fix |
