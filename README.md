# tiara-null

tiara-null is a quadrature mixer-first receiver front end for sub-2 GHz radios on IHP SG13G2 thin-oxide
MOS at 1.2 V. A passive four-path mixer with 25 % LO phases sets the 100 Ω differential input match
through the matching resistor RB of each main TIA. An auxiliary path, an LNTA that senses the same
baseband node into a second TIA, sees the thermal noise of RB with the opposite sign to the signal, so
the crossed combiner cancels that noise while the signal adds. A 4-bit rppd trim of the auxiliary
feedback resistor RF2 (pins D0 to D3) holds the cancellation across process, supply and temperature.
Every active circuit except the LO drivers works at baseband, built from inverters.

```
            LO0..LO3 (25 %, from the SoC)
                   |
              lo_driver ---- VG (bias)
                   | G0..G3
 RFP --+-----------+--------------------------------------------------+
 RFN --+  mixer: I quad (G0, G2), Q quad (G1, G3), CN on each BB node  |
                   | BBIP BBIN                      | BBQP BBQN       |
            +------+-------------------------+  +---+----------+      |
            | slice (I)                      |  | slice (Q)    |      |
            |  RB -> tia_main (RF1 || CF1) --+  |  same cell   |      |
            |  lnta -> tia_aux (RF2 || CF2) -+-> combiner ------> OUTQP OUTQN
            |                     combiner ----> OUTIP OUTIN   |      |
            +--------------------------------+  +--------------+      |
        bias: VBN VBP (LNTA replica and common-mode loop on the aux outputs),
              VG, SU (start-up), VCM from an op-amp input-stage replica        D0..D3
```

## Results

RESULTS_TABLE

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
