# Held switch against the switching one

## Failure

The `noise` and `loop` benches hold G0 at its switching on-level, VG + 0.75·k·VDD, and count one extra
RSW per side, so that the reference source plus switches equals 2(RS + RSW). A first recorded run at tt
compared the held switch with the switching one. The held quad took 1 mA at DC with G0 at 1.72 V. The
switching quad, driven by `lo_driver` at 1 GHz, took the same mean current from a baseband node that a
switch joins to VCM half of the time, and CN held the node at its mean.

Both values were recorded with commit a081d67, on its schematics at tt.

| run (tt, schematic) | RSW |
|---|---|
| held switch, DC | 7.54 Ω |
| switching quad, mean drop over 60 to 100 ns | 11.32 Ω |

The switching value is 50 % higher. The gate edges (about 30 ps of each 250 ps phase) shorten the time at
full overdrive, which a held gate cannot show. With the held value alone, the noise bench would count too
little switch noise and would trim against a source resistance about 8 Ω low per side.

## Fix

Every bench that uses the held receiver now measures both values at its own corner and sample first, and
sets the extra series resistance per side to 2·RSW(switching) − RSW(held). The held switch and the extra
resistor then add up to the switching 2·RSW, and both count as circuit noise. The `noise` bench prints
`rsw_held_ohm` and `rsw_switching_ohm` at every corner, and the README's table gives them.

## Superseded

The one-level measurement above reads the switches' charge-injection offset as resistance, and the
mixer deck left its baseband nodes open. The held benches now take the switching side as a slope
between two drive levels with every baseband node ending in RB, as `switching-side.md` describes.
