# Phase margin of a loop of the wrong sign

## Failure

`meas::phase_margin` returned 180° plus the loop gain's phase at the crossing, unwrapped from the first
sample and never reduced. A 60 dB loop with poles at 100 kHz and 100 MHz reads 51.9°; the same loop
times −1 read 231.9°, which passed every margin row, and a sweep that unwrapped a whole turn off printed
401.7° for a true 41.7° (`opamp3-inband-dip.md`).

## Fix

The margin fails unless the loop gain at the lowest frequency lies within ±90° of 0°, and every margin
is reduced into (−180°, 180°].

The first cut reduced 180° + phase at every sample of the band as well. The `loop` bench at tt (tree of
commit 1a9da1b) then gave an in-band margin of −180° for both main loops, at 39.8 kHz: the AC couplings
give their loop gain a small phase lead at the lowest frequencies, and 180° plus a lead wraps to just
above −180°. Inside the band the margin is now the phase's distance from −180°, 180° − |phase| with the
phase in (−180°, 180°], which reads a lead as far from −180° as the same lag. The crossing keeps its
sign. The same run's data, read again, gave 66.97° for the main loops and 63.97° as the least in-band
margin (aux loop at code 15). tcltest `pm-12` covers a loop behind an AC coupling.
