# CI time

## Where the time went

`.ci/run` of ae488d3 took 5824 s on 8 cores, about 480 CPU-minutes: 3466 s for the rows and 2291 s for
the three planted faults. Most of it was the 200 ns receiver transients (`conv` at four corners, the
`model` bench's own `conv` at four corners and again under the `lnta_source_to_rail` fault, and
`conv2g`'s two), each about 16 CPU-minutes at a corner with a 5 ps step ceiling and reltol 1e-4, and
70 % of each before its window. `startup` ran three 20 µs ramps in one deck (about 13 CPU-minutes at tt).

## Changes and what each moved

Every comparison below is at tt. A change was kept only where gain stayed within 0.05 dB, S11 within
0.3 dB, NF within 0.05 dB, margins within 1° and IIP3 within 0.2 dB.

| change | run | before | after |
|---|---|---|---|
| receiver transients: 25 ps step ceiling (output still at 5 ps) and reltol 1e-3 | `conv` deck of commit 5f56875 at code 7 with the pilot, 100 ns settling, set by hand | 19.5395 dB, −17.3283 dB, 36.752 mW; 885 s | 19.5348 dB, −17.3359 dB, 36.770 mW; 482 s |
| settling 150 ns → 100 ns → 50 ns before a 100 ns window | same deck, 25 ps and 1e-3 | 19.5350 dB, −17.3356 dB, 90.02° I/Q (150 ns) | 19.5348 dB, −17.3359 dB, 90.00° (100 ns); 19.5347 dB, −17.3359 dB, 89.98° (50 ns) |
| receiver transients: trtol 15 in place of the default 7 (a 50 ps ceiling in place of 25 ps saved nothing: 474 against 463 CPU-s) | `conv` deck of commit 4424392 at code 5 with the pilot, 50 ns settling, 100 ns window, set by hand | 19.8293 dB, −17.2738 dB, 36.768 mW, 90.00°, pilot aux/main 0.98577; 7.7 CPU-min | 19.8107 dB, −17.2819 dB, 36.799 mW, 89.97°, 0.98414; 4.3 CPU-min |
| settling 50 ns → 25 ns | `conv` deck of commit 4424392 at code 5 with the pilot, 100 ns window, trtol 7, set by hand | 19.8293 dB, −17.2738 dB, 36.768 mW, 90.00°, 0.98577; 7.7 CPU-min | 19.8296 dB, −17.2717 dB, 36.768 mW, 90.00°, 0.98572; 5.3 CPU-min |
| mixer two-tone run of `model`: 50 ns of settling in place of 150 ns before its 100 ns window | the deck of the `model` bench at ss_hot (tree of commit 89b3bad), set by hand | IM3 ratio 0.56952 at 159.065°; 114 CPU-s | 0.56955 at 159.064°; 71 CPU-s |
| `startup` at reltol 1e-3, the three ramps as three decks at once | `startup` of commit 01b3256 and a copy of its deck | 2.753 mV, 0.841 %; 12.7 CPU-min | 2.735 mV, 0.829 %; 5.7 CPU-min |
| `startup` step ceiling 50 ns in place of 10 ns | the three `startup` decks of the first CI run below (commit 402fec8) at tt, set by hand | 2.555 mV, 0.829 %; the `startup` job at tt took 11.3 min of that run's wall time | 2.525 mV, 0.771 %; 9.7, 45.6 and 84.8 CPU-s |
| switching side deck 40 ns (20 ns window) in place of 100 ns, with the former open baseband nodes | mixer deck at tt | 39.239 mV at 0.2 mA; 47.6 CPU-s | 39.179 mV; 21.5 CPU-s |
| switching side deck with RB on every node: reltol 1e-3, then 30 ns (10 ns window) and a 25 ps ceiling | `noise` decks of commit 1a9da1b at tt, set by hand | 228.56 Ω differential; 30 CPU-s a level | 228.55 Ω, 13 CPU-s; 228.33 Ω, 8 CPU-s |
| mixer block runs of `model`: 100 ns (50 ns window) in place of 200 ns, 25 ps ceiling, reltol 1e-3 | `model` bench's mixer decks at tt (tree of commit 4424392), set by hand | baseband phasor 2.6522 mV (60 Ω) and 5.2080 mV (240 Ω); 121 CPU-s | 2.6492 mV and 5.2000 mV; 33 CPU-s |
| `loop` sweep at 20 points a decade in place of 40 | `loop` at tt, commit 4424392 | 125.5°, 66.38°, 86.99°, in band 63.97° | 125.5°, 66.39°, 86.99°, 63.99°; 5.1 CPU-min for the whole bench |
| `loop`: its five decks (two main loops, two aux loops at 16 codes, the common-mode loop) at once | | one after another | the same decks, wall time of the longest |

The times of the first two rows are wall times of runs that shared a loaded machine, so only their ratio
means much; the review measured the same ratio on an idle machine (943 against 520 CPU-seconds). The
100 ns window came with the trim pilot (`doc/notes/switching-side.md`), and at 5 ps and reltol 1e-4 it
left the tone's figures where the former 50 ns window had them (19.539 dB, −17.328 dB, 36.748 mW in the
CI run of de1b5f1). With 25 ns of settling, `conv`'s transient is 125 ns and the others' 75 ns, against 200 ns before.

The held decks also start every operating point from the node voltages of the held receiver's first
operating point (`.nodeset`). At ss_cold an operating point of the held receiver took 7.1 CPU-s, most of
it in gmin stepping, and 1.0 CPU-s from the nodesets (the deck's load time); a loop deck of four AC
sweeps at tt fell from 16.3 to 4.9 CPU-s, and its loop gains agree within 1e-6. The `noise` bench at
tt fell from 118 to 51 CPU-s with this change and with its mismatch samples leaving out the RF2 sweep,
which only the corner runs' rows read.

## CI runs

Each run is `.ci/run` on a clean clone with an empty HOME on this 8-core machine, with nothing else
running beside it. The `spec` and `faults` times are signoff's own for `signoff/tiara.toml`.

| commit | wall | CPU | spec | faults | what it added |
|---|---|---|---|---|---|
| ae488d3 | 5824 s | about 480 min | 3466 s | 2291 s | the run of the review |
| 402fec8 | 2414 s (40 min) | 258 min | 1784 s | 598 s | the changes of the table above, the pilot, `lo_start` and the new LO gate bias |
| 64c0ca0 | 1746 s (29 min) | 179 min | 1177 s | 542 s | the held decks' nodesets, and no RF2 sweep in the mismatch samples |
| b35bb10 | 1619 s (26 min) | 161 min | 1070 s | 522 s | the `startup` step ceiling of 50 ns |
| 845ea95 | 1411 s (23 min) | 154 min | 976 s | 409 s | `conv2g` at every corner in place of tt alone |

In the run of 64c0ca0 the last rows were the `startup` runs, which took up to 13 minutes at ss_cold, and
the faults were led by `lnta_source_to_rail`, which runs the `model` bench at two corners at a time.
The 50 ns step ceiling of `startup` moved its figures at every corner of the run of b35bb10 against
that of 64c0ca0, always downward, because the coarser steps sample the peak just after 1 µs less finely:

| corner | `cm_error_mv`, 10 ns → 50 ns | `lnta_current_error_pct`, 10 ns → 50 ns |
|---|---|---|
| tt | 2.555 → 2.525 | 0.829 → 0.771 |
| ss_cold | 4.246 → 4.156 | 4.797 → 4.466 |
| ss_hot | 4.428 → 4.425 | 4.288 → 4.240 |
| ff_cold | 4.205 → 4.047 | 0.216 → 0.211 |

The largest move, 0.33 points of the LNTA current's 10 % limit at ss_cold, is kept and stated here. The
ceiling saved little at the cold corners, where `startup` still took 11.8 min (ss_cold) and 8.4 min
(ff_cold) of the run's wall time; it is still the longest run of the rows, ahead of `conv` at ff_cold (7.2 min).

`make` at typical now starts its six benches in one `signoff sim`, which shares the cores between them,
and echoes each bench's progress lines while it runs (`benches/typical.tcl`).
