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

The table comes from the CI run of commit de1b5f1 (`.ci/run` on a clean clone, 91 min 5 s on 8 cores),
at the four locked corners: tt (1.2 V, 27 °C), ss_hot (1.08 V, 85 °C, passives wcs), ss_cold (1.08 V,
−40 °C, wcs) and ff_cold (1.32 V, −40 °C, bcs). The I slice is simulated from its layout, extracted with
its wiring capacitance, in both channels of the receiver (the Q slice is the same cell). The mixer, the
LO drivers and `bias` are the schematic with estimated wire loads. The IIP3 rows are taken on the
Verilog-A baseband model, whose parameters the `model` bench takes from block runs of the extracted slice
and the mixer at the same corner (`doc/notes/model.md`). The verdict of `signoff run signoff/tiara.toml`
is SIGNOFF PASS, and `signoff run signoff/slice.toml` gives SIGNOFF PASS. The datasheet, `doc/datasheet.md`,
gives every row at every corner from the same run.

| row | limit | worst | at | bench | view | status |
|---|---|---|---|---|---|---|
| `function_tt` conversion gain at tt | 17 to 23 dB | 19.54 dB | tt | `conv` | extracted I slice | met |
| `conv_gain` conversion gain, I output | 17 to 23 dB | 18.93 dB | ss_cold | `conv` | extracted I slice | met |
| `conv_gain_q` conversion gain, Q output | 17 to 23 dB | 18.95 dB | ss_cold | `conv` | extracted I slice | met |
| `iq_phase` Q against I | 85° to 95° | 89.99° | ss_cold | `conv` | extracted I slice | met |
| `s11` at LO+20 MHz | ≤ −10 dB | −14.80 dB | ss_cold | `conv` | extracted I slice | met |
| `power` at 1 GHz LO, LO drivers included | ≤ 40 mW | 36.75 mW | tt | `conv` | extracted I slice | met |
| `gate_dc` LO gate mean against VG | ≤ 10 mV | 0.10 mV | ff_cold | `conv` | extracted I slice | met |
| `nf_dsb` DSB NF at 10 MHz (estimate), source at 290 K | ≤ 6 dB | 5.29 dB | ss_hot | `noise` | extracted I slice | met |
| `rb_cancel` RB noise cancellation | ≥ 12 dB | 38.6 dB | ss_hot | `noise` | extracted I slice | met |
| `rb_cancel_mismatch` 20 fixed-seed samples | ≥ 12 dB | 41.2 dB | tt sample 19 | `noise` | extracted I slice | met |
| `trim_code` RF2 code found | 1 to 14 | 5 | ss_hot | `noise` | extracted I slice | met |
| `rf2_step_min` smallest RF2 step | ≥ 1 % | 2.52 % | ss_hot | `noise` | extracted I slice | met |
| `rf2_step_max` largest RF2 step | ≤ 5 % | 3.95 % | ff_cold | `noise` | extracted I slice | met |
| `pm_main` main TIA loops | ≥ 50° | 88.1° | ff_cold | `loop` | extracted I slice | met |
| `pm_aux` aux TIA loops, all 16 codes | ≥ 50° | 63.8° | ss_cold | `loop` | extracted I slice | met |
| `inband_margin` least 180° + phase where the loop gain exceeds 1 | ≥ 30° | 37.8° | ss_hot | `loop` | extracted I slice | met |
| `pm_cm` bias common-mode loop | ≥ 50° | 84.9° | ff_cold | `loop` | extracted I slice | met |
| `cm_settle` output common mode after ramps of 100 ns, 5 µs, 50 µs | ≤ 50 mV | 5.25 mV | ss_hot | `startup` | extracted I slice | met |
| `lnta_start` LNTA current 1 µs after the ramps | ≤ 10 % | 4.78 % | ss_cold | `startup` | extracted I slice | met |
| `gain_2ghz` (stretch) gain at 2 GHz against 1 GHz | ≤ 2 dB | 0.53 dB | tt | `conv2g` | extracted I slice | met |
| `slice_main_gain` slice alone, main path at 20 MHz | 13 to 16.5 dB | 14.0 dB | ff_cold | `slice_gain` | extracted I slice | met |
| `iip3` in-band IIP3, tones at LO+20 and LO+30 MHz | ≥ −3 dBm | 11.27 dBm | ss_hot | `model` | model | met |
| `iip3_wide` (stretch) lowest IIP3 across a 1 to 20 MHz IF | ≥ +3 dBm | 9.09 dBm | ss_hot | `model` | model | met |
| `model_gain_error` model against transistor gain, 20 MHz IF | ≤ 0.5 dB | 0.018 dB | ss_hot | `model` | model and extracted I slice | met |

The same run gives these figures at each corner.

| figure | tt | ss_cold | ss_hot | ff_cold | bench |
|---|---|---|---|---|---|
| RF2 code found by the trim search | 7 | 5 | 5 | 10 | `noise`, `conv`, `loop` |
| conversion gain, I output (dB) | 19.54 | 18.93 | 18.96 | 19.42 | `conv` |
| S11 (dB) | −17.33 | −14.80 | −15.00 | −16.17 | `conv` |
| supply power (mW) | 36.75 | 16.09 | 23.30 | 62.86 | `conv` |
| DSB NF, folding 1 + 1/4.3 applied (dB) | 4.44 | 4.05 | 5.29 | 3.70 | `noise` |
| RB cancellation (dB) | 46.2 | 40.9 | 38.6 | 45.1 | `noise` |
| switch resistance, held / switching (Ω) | 7.6 / 11.3 | 9.8 / 13.5 | 10.9 / 14.6 | 5.9 / 10.5 | `noise` |
| largest output offset from VCM (mV) | 7.2 | 4.1 | 1.5 | 10.9 | `noise` |
| pm_main / pm_aux / least in-band margin (°) | 125.5 / 66.4 / 64.0 | 90.7 / 63.8 / 38.4 | 90.6 / 71.5 / 37.8 | 88.1 / 65.0 / 60.8 | `loop` |
| op-amp gain at 30 MHz in the main TIA (dB) | 48.9 | 45.1 | 42.4 | 54.4 | `loop` |
| IIP3, tones at LO+20 and LO+30 MHz (dBm) | 13.38 | 11.86 | 11.27 | 16.93 | `model` (model) |
| lowest IIP3 across a 1 to 20 MHz IF (dBm) | 10.95 | 9.44 | 9.09 | 14.66 | `model` (model) |
| conversion gain, model / transistors (dB) | 19.53 / 19.54 | 18.92 / 18.93 | 18.94 / 18.96 | 19.40 / 19.42 | `model` |
| S11, model / transistors (dB) | −17.10 / −17.33 | −14.81 / −14.80 | −15.02 / −15.00 | −16.26 / −16.17 | `model` |

The drawn I slice measures 746.8 µm × 195.9 µm (`slice.area_um2` = 146,336 µm²). The + and − halves are
mirror images about the vertical axis, the MIM capacitors (LNTA couplings, CF1, CF2) sit at the outer
edges, and the combiner on the axis is interdigitated. The picture is written by `make picture`.

![I slice layout](doc/slice_layout.png)

The crossings of process, passives, supply and temperature are recorded in
`doc/notes/crossed-corners.md` (`make crossed`, outside CI).

The transistor two-tone records (`make twotone`: the `conv` transient of the receiver with two −30 dBm
tones at LO+20 and LO+30 MHz and a 100 ns window) give an IIP3 of +11.58 dBm at tt and +9.25 dBm at
ss_hot, with the IM3 at −128.2° and 170.4° against 2 phase(f1) − phase(f2) of the tones. They were run
on the tree of commit 122daf1, whose circuits are those of the table. The IIP3 rows above come from the
CI run of de1b5f1, whose model took the LNTA's cubic term with the wrong sign and had linear mixer
switches (the note "Model IM3 at ss_hot"). The `model` bench of commit 122daf1 gives +11.79 dBm and
−133.2° at tt, and +9.46 dBm and 161.5° at ss_hot, with `iip3_wide_dbm` at 10.97 and 9.18 dBm and
`gain_error_db` at 0.013 and 0.018 dB. That is 0.2 dB and 5° from the transistors at tt, 0.2 dB and 9°
at ss_hot, inside the agreement limit of 3 dB and 90° that the note "Baseband model and its block runs"
states and justifies.

CI also runs the planted faults in `tests/faults/`, each a patch applied to a copy of the project, whose
first lines say what it breaks. In the same run, `short_rhp_zero` (RZ of the op-amp shorted, in the
schematic and the layout) left `pm_aux` at 35.7° (ff_cold); `lnta_source_to_rail` (the sources of both
LNTA devices on the rails, so that R3 and R4 degenerate nothing) took the model's IIP3 down to −19.1 dBm
at tt, because the model follows the faulty slice; and `lnta_degeneration_quarter` (R3 and R4 drawn at a
quarter of their length) ran the trim out to code 15 and left 4.6 to 7.8 dB of RB cancellation.
`signoff/slice.toml` holds the layout fault `open_trim_via`.

Every figure above comes from the run named in its row: the bench, the corner and the view. Noise
figures are `.noise` estimates of a clocked circuit with phase 0 held on, with the four-path folding
applied as the factor 1 + 1/4.3 and the 200 Ω reference making its noise at 290 K, and they say so. The
`noise`, `loop` and `conv` benches first find the RF2 code by the least RB noise at the combined output
(coarse then fine), as the start-up trim would.

### CI time

CI takes well over its 30-minute aim since the slice is extracted and the model bench runs a transistor
transient of its own at each corner: `.ci/run` of de1b5f1 printed a wall time of 5465 s, of which
`signoff run signoff/tiara.toml` took 3121 s for its rows and 2280 s for the three planted faults
(each patched slice drawn and extracted, then `loop`, `model` or `noise` at the four corners). The
longest runs were, in minutes, from each run's start to its last output, several ngspice sharing the
eight cores:

| bench | corner | minutes |
|---|---|---|
| `conv` | ff_cold, tt, ss_cold, ss_hot | 24, 17, 15, 14 |
| `model` (the `conv` transient, the slice and mixer block runs at once, then the model) | ff_cold, tt, ss_cold, ss_hot | 23, 20, 17, 16 |
| `conv2g` (1 GHz and 2 GHz transients at once) | tt | 23 |
| `startup` (three ramps, up to 70 µs each) | ss_cold, ff_cold, tt, ss_hot | 25, 17, 15, 14 |
| `loop` | ss_cold, tt, ss_hot, ff_cold | 11, 5, 5, 5 |
| `noise` | each corner and each of the 20 samples | 2 to 3 |

## Setting up

You need the IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk` by default), ngspice 45, xschem, Magic,
netgen and KLayout (which `signoff` runs for DRC and LVS), OpenVAF for the model, tclsh with tcllib,
GNU make, and the project's sign-off tool `signoff`. Then:

```
make        # netlist the cells, draw and extract the slice, build the model, and run conv, noise, loop, startup and model at typical
make test   # what CI runs: the same builds, the measurement and model tests, then signoff run on every configuration
```

`make twotone` runs the recorded transistor two-tones at tt and ss_hot, and `make crossed` the benches
at six crossed corners. Both are too long for CI. `make model` compiles the Verilog-A modules into
`build/model/`. `make datasheet` writes `doc/datasheet.md` and its plots from the last `make test` (it
runs the `codes` bench at the four corners first, and installs Debian's `gnuplot-nox` if gnuplot is
missing). `make layout` draws the I slice into `build/layout/slice.gds`,
`make extract` extracts it, and `make picture` redraws `doc/slice_layout.png` (it needs `$PYTHON_EXE`
with the klayout module).

`signoff` is the sign-off of this project. Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the list in `signoff/pending`, which CI prints.

## Ports

| port | direction | function |
|---|---|---|
| RFP, RFN | in | RF input, 100 Ω differential, no DC (held at the baseband common mode inside) |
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
