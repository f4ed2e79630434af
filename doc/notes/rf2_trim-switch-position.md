# RF2 trim: scaling to the 2 mA LNTA and the switch position

## Design

RF2 is a fixed rppd branch in parallel with four binary-weighted rppd branches, each closed by an lv
NMOS switch. The array was first scaled to the 2 mA LNTA (Gm near 12.6 mS at tt, about 900 Ω at the
null), and then to the 2.8 mA LNTA (21.5 mS, 507 Ω at the tt null) with its centre moved as described
in `rf2_trim-centre.md`. The switches were widened with their branches, so that each keeps the same
share of its branch.

| item | size | value at tt |
|---|---|---|
| R0 | rppd 8.5/21.0 µm | 650 Ω |
| RB0 to RB3 | rppd 0.85, 1.7, 3.4, 6.8/51.2 µm | 15.6 kΩ divided by 1, 2, 4, 8 |
| MS0 to MS3 | lv NMOS 17, 34, 68, 136/0.5 µm | Ron 2.4 % of its branch at ss_cold |
| CF2 (in `tia_aux`) | MIM 16.7 µm square | 0.42 pF |

The table above and the figures below come from the schematics of commit 88ee381 (the array of
commit 829d0b5). RF2 runs from 650 Ω (code 0) to 403 Ω (code 15) at tt, with 490 Ω at code 8. At code 15 and ss_cold,
the MSB switch costs 0.19 of an LSB step and the LSB switch 0.02 (`benches/blocks/rf2_trim_codes.spice`,
which prints `switch0_lsb` to `switch3_lsb`), so each stays under a quarter of a step.

## Switch position

Each switch now sits at the op-amp input end of its branch, between the resistor and the virtual
ground. At the output end its Ron follows the output swing, which costs about 3 dB of IIP3 at ss_cold.
The switch capacitance then loads the op-amp input instead of the feedback path, and this helps the
aux loop, because at the output end each branch resistor and its switch capacitance add a pole inside
the feedback network.

| position | tt, worst code | ss_cold, worst code |
|---|---|---|
| op-amp input end | 74.9 deg | 70.8 deg |
| output end | 55.6 deg | 59.6 deg |

These margins were recorded with commit a081d67, for the array scaled to the 2 mA LNTA and the op-amp
of that commit. The array was rescaled in commit 829d0b5 and the op-amp changed in commit 56ec347, so
they are superseded, and the `loop` bench gives the aux margins of today's design. They came from a
block deck of tia_aux (LNTA output stood in by 1.5 kohm and 0.9 pF), with
the output-end variant made by editing a copy of the netlist. That deck held a hand copy of the cell
and was removed; the `loop` bench now breaks the aux loops inside the receiver's own netlist. The worst code is 15 in
both positions. The IIP3 gain of the new position was not simulated here.
