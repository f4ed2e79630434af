# RF2 trim: scaling to the 2 mA LNTA and the switch position

## Design

RF2 is a fixed rppd branch in parallel with four binary-weighted rppd branches, each closed by an lv
NMOS switch. With the 2 mA LNTA (Gm near 12.6 mS at tt) the cancellation condition
RF2 = RF1/(RES*Gm) asks for about 900 ohm, with RF1 = 1.33 kohm and RES = 2(RS + RSW) near 115 ohm.
The first-cut array was scaled by 0.406 with its ratios kept, and CF2 follows from
RF2*CF2 = RF1*CF1 - RES*(CN + C_lnta), with C_lnta = 0.93 pF at the baseband node
(`benches/blocks/lnta_gm.spice`, tt).

| item | size | value at tt |
|---|---|---|
| R0 | rppd 5/22.6 um | 1.19 kohm |
| RB0 to RB3 | rppd 0.5, 1, 2, 4/55.1 um | 28.8 kohm divided by 1, 2, 4, 8 |
| MS0 to MS3 | lv NMOS 10, 20, 40, 80/0.5 um | Ron near 2 % of its branch at ss_cold |
| CF2 (in `tia_aux`) | MIM 15.7 um square | 0.37 pF |

RF2 runs from 1.19 kohm (code 0) to 0.74 kohm (code 15) at tt, with 895 ohm at code 8. Every step is
between 2.6 % and 4.0 % at tt, ss_cold, ss_hot and ff_cold (`benches/blocks/rf2_trim_codes.spice`).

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

These margins come from `benches/blocks/tia_aux_loop.spice` (LNTA output stood in by 1.5 kohm and
0.9 pF), with the output-end variant made by editing a copy of the netlist. The worst code is 15 in
both positions. The IIP3 gain of the new position was not simulated here.
