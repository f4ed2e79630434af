# lo_driver gate edges

## Cause

The first cut of each chain had a last stage of 28 µm NMOS and 72 µm PMOS, driven by a third stage
of only 8 µm and 20 µm. Every figure of this note was recorded with commit b5da3b7, whose `lo_driver`
is still the one in use. In `benches/blocks/lo_driver_switching.spice` at tt (a 20 ns run), the gate
G0 rose in 37 ps (20 to 80 %), right at the 40 ps budget. The edge at the input of the last stage
fell in 49 ps, so the pre-driver and not the last stage was setting the gate edge.

## Fix

The first three stages were enlarged to a taper near 3 (1.5/3.6, 5/12, 14/36 µm, NMOS/PMOS) and the
last stage to 32/80 µm. The same bench then gave the figures below (200 ns runs).

| corner | rise (ps) | fall (ps) | power (mW) |
|---|---|---|---|
| tt | 31.1 | 28.7 | 4.44 |
| ss_cold | 43.8 | 42.1 | 3.49 |
| ss_hot | 46.4 | 43.9 | 3.46 |
| ff_cold | 21.5 | 20.3 | 5.60 |

## Open

At ss_cold and ss_hot the edges stay above 40 ps. A larger last stage (38/92 µm) was tried in a
20 ns run and gave 29.5 ps at tt and 41.9 ps at ss_cold for 0.5 mW more, because the driver's own
drain capacitance is now comparable to the coupled gate load. It was not kept. If the slow-corner
edges cost gain or S11 in the `conv` bench, you can reduce the switch width (lower gate load) or
accept the larger driver, which stays within 6 mW at tt.
