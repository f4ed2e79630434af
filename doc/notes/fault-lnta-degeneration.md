# The planted LNTA degeneration fault

## Fault

Each LNTA is an inverter with 50 Ω in both sources. R3 and R4 are 20 rppd units of 2/7.5 µm in
parallel, and `bias` sets the gates from a replica built from the same 7.5 µm units.
`tests/faults/lnta_degeneration_quarter.patch` gives R3 and R4 a quarter of their length
(l = 1.875 µm) in `xschem/lnta.sch` and in `layout/slice.tcl`, as a slip in the unit length would.
The replica in `bias` keeps its 7.5 µm units and no longer matches the LNTA.

You build the faulty slice by applying the patch with `patch -p1` (or `git apply`) at the root of a
clone and running `make netlist layout extract`. The extracted slice keeps all 80 units between the
same nets (`xlnta_p_sn` and `xlnta_n_sn` to VSS, VDD to `xlnta_p_sp` and `xlnta_n_sp`). Magic draws
them 1.88 µm long, and signoff still matches the extraction to the patched schematic. Each resistor
falls to 13.9 Ω at tt and not to 12.5 Ω, because every rppd unit keeps its 35 Ω of end resistance.

## Effect at tt

With the replica unchanged, the LNTA current more than doubles and Gm rises by a factor of 2.5. The
IM3 current rises by 40 dB (32 dB against the tones), and by much more if the degeneration is shorted.

| figure | unpatched (7.5 µm) | fault (1.875 µm) | degeneration shorted |
|---|---|---|---|
| R3 and R4, each | 50.2 Ω | 13.9 Ω | 0 Ω |
| LNTA current (I slice, + side) | 2.82 mA | 6.06 mA | 13.9 mA |
| supply current of the testbench (both slices and `bias`) | 26.9 mA | 39.8 mA | 71.0 mA |
| Gm at 20 MHz, small signal | 21.3 mS | 53.1 mS | 154.4 mS |
| Gm at 20 MHz, two-tone transient | 21.3 mS | 53.0 mS | 106.8 mS |
| IM3 at 10 MHz, differential | 5.39 nA | 517 nA | 77.7 µA |
| IM3 against each tone | −88.1 dBc | −56.3 dBc | −18.9 dBc |
| 10 MHz bin of the LNTAP current alone | 35.5 nA | 779 nA | 82.5 µA |

The second-order product at f2 − f1 falls on the same 10 MHz bin as 2f1 − f2 and dominates the LNTAP
current alone in the unpatched slice. The IM3 rows therefore use half the difference of the LNTAP and
LNTAN currents, which cancels it. With the degeneration shorted, the LNTA compresses at this tone
level, and its transient Gm falls well below the small-signal value.

The `noise` bench catches the fault at tt. On the copy of commit d2e6c25 with the patch applied,
`signoff sim signoff/tiara.toml noise --corner tt --samples 0` finds code 15 and 6.1 dB of RB
cancellation, which misses both `trim_code` (1 to 14) and `rb_cancel` (at least 12 dB). The same
command on the unpatched copy of that commit finds code 7 and 46.2 dB.

## Testbench

The figures come from plain ngspice decks of commit 22516ce and of the same commit with the patch
applied. Each deck includes the tt header that `signoff sim signoff/tiara.toml noise --corner tt
--samples 0` writes, the extracted slice of that copy, and the schematic `bias`. The Q slice and `bias`
are connected as in `rx_core`, with the 30 fF wire loads and 0.5 pF on each output, at code 7. The mixer
is left out. In the I slice, a 0 V source is placed between the drains of the output devices of each
LNTA and its output net (LNTAP or LNTAN), and the RF2 trim switches stay on that net. For the shorted
column, each group of 20 units in the unpatched extraction is replaced by one 0 V source.

BBIP and BBIN are driven from an ideal differential source through 1 µF per side, which leaves both
nodes at their own DC. Each tone (20 and 30 MHz) is 6.4 mV peak per side. This is the level that a
transient of `rx` at tt puts on BBIP and BBIN for two −30 dBm tones at LO + 20 and LO + 30 MHz with a
1 GHz LO (6.36 mV and 6.40 mV at code 7). Each transient runs for 300 ns with `method=gear`, `reltol=1e-5`
and a maximum step of 0.05 ns. The transient figures are read over the coherent window from 200 to
300 ns, and the currents and the small-signal Gm come from the operating point and `.ac` of the same deck.

The IM3 readings are well above the numerical floor. With `reltol=1e-6` every IM3 moved by less than
0.01 %. In the unpatched slice, doubling the tones from 6.5 to 13 mV raised IM3 by 18.7 dB, and a 600 ns
transient read over its last 100 ns moved it by 0.2 dB.

## Against the model rows

The quarter-length resistors do not fail a model row, so they cannot be the fault that the model must
catch. `signoff sim signoff/tiara.toml model --corner tt,ss_cold` on the patched tree of commit d2e6c25
gave at ss_cold code 15, `iip3_dbm` = 3.95 dBm (the row asks for at least −3 dBm), `iip3_wide_dbm` =
1.46 dBm and `gain_error_db` = 0.058 dB; the tt run was stopped once ss_cold had finished. The model
follows the faulty slice, so its gain still agrees with the transistors, and the LNTA's IM3, although
40 dB up, stays below that of the op-amps at 2.5 times the swing.

The patch stays as a planted fault of the noise rows (`fails = "spec:rb_cancel"`). The model's fault is
`tests/faults/lnta_source_to_rail.patch`: the sources of both LNTA devices wired to the rails, in the
schematic by their net labels and in the layout by a Metal1 strap from each source bus to its rail, so
that R3 and R4 degenerate nothing (`fails = "spec:iip3"`).

`signoff sim signoff/tiara.toml model --corner tt` on the tree with `lnta_source_to_rail.patch` applied
(the uncommitted tree after commit d2e6c25, with the bench's fix for the terminal order below) gave code
15, `iip3_dbm` = −19.1 dBm and `iip3_wide_dbm` = −18.8 dBm, with `gain_error_db` = 0.023 dB: the model
follows the faulty slice (LNTA Gm 155 mS at 20 MHz) and misses the row by 16 dB. Its first run failed in
the bench, not the circuit. The finger merge of the extraction writes each MOS's two channel ends sorted
by name, so with VDD and VSS on the sources the output net lntap moved to the source position, and the
bench's LNTA current probe, which looked for lntap at the drain, found no device. The probe now takes
either end.
