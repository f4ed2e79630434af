# LNTA noise and transconductance

## Degeneration noise above the budget

With the first-cut LNTA (0.85 mA per inverter, 240 ohm and 220 ohm of degeneration) the `noise` bench
gave a DSB NF of 7.06 dB at tt (code 8). In the listing of that code the LNTA pair of the I slice made
83 % of the circuit noise at the combined output: 22 % from the PMOS degeneration resistors, 20 % from
the NMOS ones, 27 % from the PMOS and 14 % from the NMOS devices. With gm*Rdeg near 2 the degeneration
adds about 4kT/gm in series with the input, so a larger resistor cannot help. Only more gm per device
lowers it. These figures were taken on the schematics of the first-cut LNTA, as it stood from commit
b5da3b7 to fa26df3, and were recorded with commit a081d67. The exact tree of the run is not recorded.

## First fix: the 2 mA inverter

The inverter then ran at 2 mA with about 22 mS per device and 92 ohm on each source. The channels stay
at 0.3 um (NMOS) and 0.25 um (PMOS), because longer channels would need so much width that the gate
divider and the node capacitance spoil the cancellation. The gates are AC-coupled with separate biases,
so there is no threshold stacking to avoid.

| device | size | reason |
|---|---|---|
| M1 | 200/0.3 um, 40 fingers | 23 mS at 2 mA, 0.28 pF at the gate |
| M2 | 500/0.25 um, 100 fingers | 21 mS at 2 mA, 0.65 pF at the gate |
| R3, R4 | rppd 20/6.8 um, 92 ohm | gm*Rdeg of 2.1 (N) and 1.95 (P) at tt |
| C1, C2 | MIM 115.5 um square, 20 pF | over 30 times the gate capacitance, divider loss near 3 % (PMOS) |
| R1, R2 | rppd 0.5/486 um, 250 kohm | 32 kHz corner, gate-bias noise near 2.5 ohm at 10 MHz |
| M3, M4 | 20/0.13 um PMOS, 5/0.13 um NMOS | settle 20 pF to its bias line within 4 mV at 1 us (ss_cold) |

`bias` scaled its replica with the LNTA (1/40, 50 uA per branch at tt), so that each LNTA drew 1.96 mA
at tt.

### Results of the 2 mA inverter

Every figure of this section was recorded with commit a081d67 and taken on its schematics at the
corner of each row. All of them were superseded by the 2.8 mA inverter described below. The block
figures come from `benches/blocks/lnta_gm.spice` (fixed 2 mA) and `benches/blocks/bias_loop.spice`
(current set by `bias`, ideal aux TIAs).

| corner | Gm at the bias point | LNTA power | VDS / Vdsat NMOS | VSD / Vdsat PMOS |
|---|---|---|---|---|
| tt | 12.6 mS | 2.36 mW | 0.36 / 0.17 V | 0.48 / 0.18 V |
| ss_cold | 11.7 mS | 1.47 mW | 0.36 / 0.13 V | 0.45 / 0.14 V |
| ss_hot | 10.5 mS | 1.50 mW | 0.35 / 0.18 V | 0.45 / 0.19 V |
| ff_cold | 15.0 mS | 3.62 mW | 0.37 / 0.16 V | 0.50 / 0.17 V |

The receiver figures come from `signoff sim signoff/tiara.toml noise --samples 0` and `loop`, run with
the benches as they were before the switching RSW reference was added to them.

| corner | code | NF DSB | RB cancellation | pm_aux | pm_cm |
|---|---|---|---|---|---|
| tt | 7 | 4.99 dB | 42.5 dB | 73.2 deg | 97.6 deg |
| ss_cold | 6 | 5.19 dB | 40.2 dB | 66.8 deg | 98.0 deg |
| ss_hot | 4 | 5.45 dB | 37.8 dB | 71.8 deg | 99.0 deg |
| ff_cold | 12 | 4.63 dB | 47.9 dB | 76.1 deg | 96.9 deg |

With the switching RSW reference (11.3 ohm at tt against 7.6 ohm held) the `noise` bench gives 5.17 dB
and 40.7 dB at code 9 at tt. That run needed `lo_driver` in the bench's cell list, which was added in a
copy of the configuration only, in the working tree of commit a081d67. The other corners were not run with the new reference.

At tt the LNTA pair still makes 74 % of the circuit noise at the combined output (code 7), 40 % from
the devices and 33 % from the degeneration. Note that the bias current falls to about
1.4 mA at the ss corners, because the reference is set by an rppd from VDD, so ss_hot has the lowest Gm
and the highest NF.

## NF above the limit at ss_hot with the reference at 290 K

Once the noise figure's reference source made its noise at 290 K at every corner (commit 364766f),
`noise` at ss_hot printed 6.26 dB (code 5) against the specification's 6 dB. The (VDD − VGS)/R reference let the LNTA
current fall to 1.38 mA there, so Gm was 10.55 mS (the LNTA alone at that current, with 120 Ω and 10 pF at its input),
while the LNTA pair still made about 70 % of the circuit noise. These runs were made on the 2 mA
inverter in working trees between commits 364766f and 88ee381, and their exact trees are not recorded.
Two changes fixed it:

- `bias` now holds gm·Rdeg of the LNTA devices constant (see `bias-constant-gm.md`), so the current
  rises where the mobility is low instead of falling with the supply.
- The inverter is larger and runs at 2.8 mA at tt, with Rdeg cut to 50 Ω so that I·Rdeg stays at or
  under 0.17 V at 1.08 V and 85 °C.

| device | size | reason |
|---|---|---|
| M1 | 400/0.3 µm, 80 fingers of 5 µm | gm 37 mS at 2.8 mA (tt), 0.56 pF at the gate |
| M2 | 600/0.25 µm, 120 fingers of 5 µm | gm 28 mS at 2.8 mA (tt), 0.84 pF at the gate |
| R3, R4 | rppd 2/7.5 µm, 20 units in parallel | 50 Ω, gm·Rdeg near 1.8 (N) and 1.4 (P) at tt |
| C1, C2 | MIM 115.5 µm square, 20 pF | 24 (PMOS) to 36 (NMOS) times the gate capacitance |
| R1, R2 | rppd 0.5/486 µm, 250 kΩ | 32 kHz corner |
| M3, M7 | 20/0.13 µm PMOS, 4/0.5 µm NMOS | VBN switch, see `bias-startup.md` |
| M4 | 5/0.13 µm NMOS | VBP switch |
| M5, M6 | 1/0.13 µm, 0.5/0.13 µm | local SU inverter |

The PMOS keeps L = 0.25 µm, which gives 7 % more PMOS gm than 0.3 µm at the same width with a quarter
less gate capacitance. A wider inverter (480/720 µm at L = 0.3 µm) gained only 2 % of Gm at the same
current, against 15 % more input capacitance (the LNTA alone at tt and 2.8 mA, a run in a working tree
before commit 88ee381 that is not recorded further). The current is bounded by power: `conv` at tt reads 36.7 mW with the four
LNTAs at 3.4 mW each (commit 88ee381, schematics).

The figures of the 2.8 mA inverter below were recorded with commit 88ee381, whose circuits are those of
commits 1869da8 and 829d0b5, and were taken on the schematics at the corner of each row. The benches
have simulated the extracted slice since commit 54e1f3b, so the datasheet's noise figures and codes
supersede the receiver figures of this table.

| corner | LNTA current | Gm | gm·Rdeg N / P | VDS N | VSD P | NF DSB | code |
|---|---|---|---|---|---|---|---|
| tt | 2.82 mA | 21.3 mS | 1.85 / 1.42 | 0.40 V | 0.51 V | 4.44 dB | 7 |
| ss_hot | 2.77 mA | 19.0 mS | 1.76 / 1.39 | 0.34 V | 0.43 V | 5.29 dB | 5 |
| ss_cold | 1.73 mA | 19.2 mS | 1.70 / 1.30 | 0.40 V | 0.49 V | 4.05 dB | 5 |
| ff_cold | 2.75 mA | 24.0 mS | 1.92 / 1.44 | 0.47 V | 0.60 V | 3.70 dB | 10 |

Gm comes from `benches/blocks/bias_loop.spice`, the operating point from the held receiver, and NF and
code from `signoff sim signoff/tiara.toml noise --corner CORNER --samples 0` (schematic, folding
1 + 1/4.3 applied to the held-phase estimate). The worst NF of the six crossings is 5.06 dB (ff, 1.08 V,
85 °C), from `signoff sim crossed/crossed.toml noise` on the same commit. The run of the extracted
slice on commit 8e6c0d8 gives 5.05 dB there (note on crossed corners). At ss_hot the LNTA pair still makes about 60 % of the circuit noise, more than half of it from the
degeneration resistors.
