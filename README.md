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

The table comes from the CI run of commit 1528c66 (`.ci/run` on a clean clone, `signoff run
signoff/tiara.toml`, 1843 s on 8 cores), on the schematic of every cell at the four locked corners: tt
(1.2 V, 27 °C), ss_hot (1.08 V, 85 °C), ss_cold (1.08 V, −40 °C) and ff_cold (1.32 V, −40 °C). Its
verdict is SIGNOFF OPEN, because the model rows are not built yet (see `signoff/pending`).

| row | limit | worst | at | bench | status |
|---|---|---|---|---|---|
| `function_tt` conversion gain at tt | 17 to 23 dB | 19.6 dB | tt | `conv` | met |
| `conv_gain` conversion gain, I output | 17 to 23 dB | 18.94 dB | ss_cold | `conv` | met |
| `conv_gain_q` conversion gain, Q output | 17 to 23 dB | 18.96 dB | ss_cold | `conv` | met |
| `iq_phase` Q against I | 85° to 95° | 89.99° | ss_cold | `conv` | met |
| `s11` at LO+20 MHz | ≤ −10 dB | −14.73 dB | ss_cold | `conv` | met |
| `power` at 1 GHz LO, LO drivers included | ≤ 40 mW | 30.54 mW | tt | `conv` | met |
| `gate_dc` LO gate mean against VG | ≤ 10 mV | 0.10 mV | ff_cold | `conv` | met |
| `nf_dsb` DSB NF at 10 MHz (estimate) | ≤ 6 dB | 5.64 dB | ss_hot | `noise` | met |
| `rb_cancel` RB noise cancellation | ≥ 12 dB | 36.05 dB | ss_hot | `noise` | met |
| `rb_cancel_mismatch` 20 fixed-seed samples | ≥ 12 dB | 40.44 dB | tt sample 19 | `noise` | met |
| `rf2_step_min` smallest RF2 step | ≥ 1 % | 2.56 % | ss_hot | `noise` | met |
| `rf2_step_max` largest RF2 step | ≤ 5 % | 4.01 % | ff_cold | `noise` | met |
| `pm_main` main TIA loops | ≥ 50° | 66.0° | ss_hot | `loop` | met |
| `pm_aux` aux TIA loops, all 16 codes | ≥ 50° | 68.7° | ss_cold | `loop` | met |
| `pm_cm` bias common-mode loop | ≥ 50° | 97.7° | ff_cold | `loop` | met |
| `cm_settle` output common mode after ramps of 100 ns, 5 µs, 50 µs | ≤ 50 mV | 10.4 mV | ff_cold | `startup` | met |
| `gain_2ghz` (stretch) gain at 2 GHz against 1 GHz | ≤ 2 dB | 0.53 dB | tt | `conv2g` | met |
| `iip3`, `iip3_wide` (stretch), `model_gain_error` | | | | `model` | not built yet |

The same run gives these figures at each corner.

| figure | tt | ss_cold | ss_hot | ff_cold | bench |
|---|---|---|---|---|---|
| RF2 code found by the trim search | 9 | 8 | 5 | 15 | `noise`, `conv`, `loop` |
| conversion gain, I output (dB) | 19.60 | 18.94 | 18.98 | 19.39 | `conv` |
| S11 (dB) | −17.64 | −14.73 | −14.87 | −16.32 | `conv` |
| supply power (mW) | 30.54 | 13.96 | 16.40 | 58.13 | `conv` |
| DSB NF, folding 1 + 1/4.3 applied (dB) | 5.17 | 5.36 | 5.64 | 4.87 | `noise` |
| RB cancellation (dB) | 40.7 | 39.0 | 36.1 | 45.2 | `noise` |
| switch resistance, held / switching (Ω) | 7.6 / 11.3 | 9.8 / 13.5 | 10.9 / 14.5 | 5.9 / 10.5 | `noise` |
| largest output offset from VCM (mV) | 6.6 | 1.5 | 5.5 | 8.6 | `noise` |
| op-amp gain at 30 MHz in the main TIA (dB) | 47.4 | 43.3 | 40.5 | 53.1 | `loop` |

The transistor two-tone record (`make twotone`, tt, schematic, −30 dBm tones at LO+20 and LO+30 MHz,
100 ns coherent window) gives an input IP3 of +12.1 dBm from the I output, with IM3 84 dB below the
tones. The same deck with −20 dBm tones gives +5.8 dBm, because IM3 then grows by 42.5 dB for the 10 dB
step, so fifth-order terms take over near full swing. The model's IIP3 row and its comparison with this
record wait for the model.

Note that the trim search ends at code 15, the end of the range, at ff_cold. The cancellation there is
still 45 dB, but the range has no margin left at that corner.

Every figure above comes from the run named in its row: the bench, the corner and the view (schematic
means the xschem cells netlisted as transistors, with estimated wire loads). Noise figures are `.noise`
estimates of a clocked circuit with phase 0 held on, with the four-path folding applied as the factor
1 + 1/4.3, and they say so. The `noise`, `loop` and `conv` benches first find the RF2 code by the least RB
noise at the combined output (coarse then fine), as the start-up trim would.

## Setting up

You need the IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk` by default), ngspice 45, xschem, tclsh with
tcllib, GNU make, and the project's sign-off tool `signoff`. Then:

```
make        # netlist the cells and run conv, noise, loop and startup at typical, printing each table
make test   # what CI runs: netlists, the measurement tests, then signoff run on every configuration
```

`make twotone` runs the recorded transistor two-tone at typical, which is too long for CI.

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
| `benches/` | `conv`, `noise` and `loop` (Tcl command benches), `startup` (plain deck), and block decks in `benches/blocks/` |
| `meas/` | the measurements: single-bin DFT, S11, phase margin, noise figure and IIP3 |
| `tests/` | tcltest cases of the measurements, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | `tiara.toml`, the locked limits it includes, and `pending` |
| `doc/` | `design_review.rst` and `notes/`, one note per design failure with its cause and fix |
