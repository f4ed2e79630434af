# LNTA transconductance and gate headroom

## Transconductance below the hand estimate

The first cut (NMOS 120/0.5 um, PMOS 240/0.5 um, 267 ohm on each source, 1 mA) was sized from
Gm = 1/(Rdeg + 1/gm) per device and gave 4.5 mS instead of 5.3 mS in `benches/blocks/lnta_gm.spice`
at tt. Two effects account for the loss. The source degeneration raises the source above the bulk, so
gmb adds to gm*Rdeg in the denominator (about 20 %). The gate divider formed by the 10 pF coupling and
the gate capacitance passes 0.98 (NMOS) and 0.94 (PMOS) of the input.

## VBP near the rail at ss_cold

With more width and current the PMOS gate bias fell to 0.07 V at ss_cold (PMOS 300/0.5 um, 1.2 mA).
No bias generator can hold a diode or amplifier output there. Shorter channels hardly help, because
the PMOS then needs the same VSG at a higher W/L.

The fix lowers the source drops instead of the thresholds. The degeneration is cut to 240 ohm (NMOS)
and 220 ohm (PMOS), gm*Rdeg is kept above 2 with a wide PMOS at L = 0.25 um, and the current is
reduced to about 0.85 mA.

| run (`lnta_gm.spice`, 0.84 mA) | VBN | VBP | Gm | gm*Rdeg (N, P) |
|---|---|---|---|---|
| tt | 0.66 V | 0.48 V | 5.15 mS | 2.15, 2.29 |
| ss_cold | 0.75 V | 0.26 V | 5.04 mS | 2.74, 2.80 |

Note that `bias` sets a lower current at ss_cold (0.58 mA), where VBP is 0.36 V.

## Headroom of the 2 mA inverter

The sizes above were replaced when the LNTA was moved to 2 mA for noise (`lnta-noise.md`). The source
drops are now near 0.18 V, so VBP stays at 0.35 V and VBN at 0.65 V at ss_cold, and the NMOS keeps
0.36 V of VDS against 0.13 V of Vdsat there (`benches/blocks/bias_loop.spice`). Short channels
(0.3 um and 0.25 um) hold the widths to 200 um and 500 um.
