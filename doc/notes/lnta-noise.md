# LNTA noise and the 2 mA inverter

## Degeneration noise above the budget

With the first-cut LNTA (0.85 mA per inverter, 240 ohm and 220 ohm of degeneration) the `noise` bench
gave a DSB NF of 7.06 dB at tt (code 8). In the listing of that code the LNTA pair of the I slice made
83 % of the circuit noise at the combined output: 22 % from the PMOS degeneration resistors, 20 % from
the NMOS ones, 27 % from the PMOS and 14 % from the NMOS devices. With gm*Rdeg near 2 the degeneration
adds about 4kT/gm in series with the input, so a larger resistor cannot help. Only more gm per device
lowers it.

## Fix

The inverter now runs at 2 mA with about 22 mS per device and 92 ohm on each source. The channels stay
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

`bias` scales its replica with the LNTA (1/40, 50 uA per branch at tt), so that each LNTA draws 1.96 mA
at tt. The RF2 array and CF2 were scaled to the new Gm, as described in `rf2_trim-switch-position.md`.

## Results

The block figures come from `benches/blocks/lnta_gm.spice` (fixed 2 mA) and
`benches/blocks/bias_loop.spice` (current set by `bias`, ideal aux TIAs).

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
copy of the configuration only. The other corners were not run with the new reference.

At tt the LNTA pair still makes 74 % of the circuit noise at the combined output (code 7), 40 % from
the devices and 33 % from the degeneration. Note that the bias current falls to about
1.4 mA at the ss corners, because the reference is set by an rppd from VDD, so ss_hot has the lowest Gm
and the highest NF.
