# Crossed corners

The locked corners move process, passives, supply and temperature together. `make crossed` runs the
receiver's benches (`conv`, `noise`, `loop` and `startup`) once at six crossings of the
specification's ranges, with the drawn slice extracted as in `signoff/tiara.toml`. The crossings are
in `crossed/crossed.toml`, outside `signoff/`, so CI does not run them.

The crossings below were not run again after the LO gate bias was changed (`lo-start.md`), the held
receiver's source resistance was taken from the switching mixer (`switching-side.md`) and the faster
receiver transients came in (`ci-time.md`). The rows `gate_dc` of the runs below no longer exist; the
configuration now holds `switch_overdrive` and `code_error` in its place.

| crossing | MOS | passives | supply | temperature |
|---|---|---|---|---|
| fs_typ | fs | typical | 1.2 V | 27 °C |
| sf_typ | sf | typical | 1.2 V | 27 °C |
| ff_low_hot | ff | typical | 1.08 V | 85 °C |
| ss_high_hot | ss | typical | 1.32 V | 85 °C |
| ss_bcs_cold | ss | bcs | 1.08 V | −40 °C |
| ff_wcs_cold | ff | wcs | 1.32 V | −40 °C |

## Results

The figures below come from `make crossed` on commit 8e6c0d8 (44 min 39 s on 8 cores), which ran
`conv`, `noise` and `loop` with the extracted slice.

| figure | fs_typ | sf_typ | ff_low_hot | ss_high_hot | ss_bcs_cold | ff_wcs_cold |
|---|---|---|---|---|---|---|
| RF2 code found | 7 | 7 | 7 | 7 | 11 | 4 |
| conversion gain, I (dB) | 19.62 | 19.37 | 19.19 | 19.59 | 17.60 | 20.64 |
| S11 (dB) | −17.21 | −17.13 | −17.57 | −17.53 | −17.41 | −16.24 |
| DSB NF (dB) | 4.41 | 4.47 | 5.05 | 4.96 | 4.10 | 3.70 |
| RB cancellation (dB) | 42.5 | 44.4 | 42.6 | 46.0 | 35.3 | 40.7 |
| pm_main (°) | 125.2 | 125.7 | 132.6 | 130.9 | 69.2 | 70.7 |
| pm_aux (°) | 66.3 | 66.7 | 69.0 | 67.9 | 56.7 | 72.1 |
| least in-band margin (°) | 63.8 | 64.3 | 66.0 | 65.4 | 33.3 | 67.5 |
| pm_cm (°) | 87.6 | 87.4 | 88.7 | 87.9 | 89.3 | 83.7 |
| RF2 steps (%) | 2.55 to 3.93 | 2.54 to 3.91 | 2.54 to 3.90 | 2.54 to 3.91 | 2.52 to 3.87 | 2.56 to 3.96 |
| supply power (mW) | 36.7 | 36.8 | 35.3 | 46.7 | 18.1 | 59.8 |

Every row of the specification and every own row was met at every crossing by these three benches.
The tightest are the conversion gain at ss_bcs_cold (17.6 dB against 17 dB), where the rppd of RF1 sits
at its low end while the switches are slow, and the in-band margin there (33.3° against 30°).

`startup` was run again at the six crossings once it named the LNTA node as the slice's view has it
(`signoff sim crossed/crossed.toml startup --samples 0` with the startup bench and extracted slice of
commit 7a77b59, 28 min on 8 cores, the longest run ss_bcs_cold):

| figure | fs_typ | sf_typ | ff_low_hot | ss_high_hot | ss_bcs_cold | ff_wcs_cold |
|---|---|---|---|---|---|---|
| output common mode after the ramps, worst (mV) | 2.67 | 2.79 | 2.83 | 3.32 | 3.24 | 3.88 |
| LNTA current 1 µs after the ramps, worst (%) | 0.80 | 0.84 | 0.81 | 1.01 | 2.15 | 1.47 |

Both rows are met at every crossing: `cm_settle` at most 3.88 mV against 50 mV, `lnta_start` at most
2.15 % against 10 %.

## What failed

`startup` gave no figure at any crossing. The LNTA current check read the node
`xrx.xcore.xslice_i.xlnta_p.sn`, which exists only in the schematic of the slice; the extracted slice
names it `xlnta_p_sn`. ngspice refused the vector and signoff voided every run, so `cm_settle` and
`lnta_start` were not measured in that run. `startup` is now a command bench that names the node as the
slice's view has it, and its second run above met both rows.

No block stopped working and no row was missed at any crossing, so no crossing needed a row of its own
in `signoff/`.
