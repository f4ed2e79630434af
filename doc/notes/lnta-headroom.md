# LNTA transconductance and gate headroom

## Transconductance below the hand estimate

The first cut (NMOS 120/0.5 um, PMOS 240/0.5 um, 267 ohm on each source, 1 mA) was sized from
Gm = 1/(Rdeg + 1/gm) per device and gave 4.5 mS instead of 5.3 mS in `benches/blocks/lnta_gm.spice`
at tt (commit b5da3b7, which added this figure). This LNTA and every figure of the next two sections
were superseded by the 2.8 mA inverter at the end of this note. Two effects account for the loss. The source degeneration raises the source above the bulk, so
gmb adds to gm*Rdeg in the denominator (about 20 %). The gate divider formed by the 10 pF coupling and
the gate capacitance passes 0.98 (NMOS) and 0.94 (PMOS) of the input.

## VBP near the rail at ss_cold

With more width and current the PMOS gate bias fell to 0.07 V at ss_cold (PMOS 300/0.5 um, 1.2 mA).
No bias generator can hold a diode or amplifier output there. Shorter channels hardly help, because
the PMOS then needs the same VSG at a higher W/L.

The fix lowers the source drops instead of the thresholds. The degeneration is cut to 240 ohm (NMOS)
and 220 ohm (PMOS), gm*Rdeg is kept above 2 with a wide PMOS at L = 0.25 um, and the current is
reduced to about 0.85 mA.

These runs are those of commit b5da3b7, at the corner of each row.

| run (`lnta_gm.spice`, 0.84 mA) | VBN | VBP | Gm | gm*Rdeg (N, P) |
|---|---|---|---|---|
| tt | 0.66 V | 0.48 V | 5.15 mS | 2.15, 2.29 |
| ss_cold | 0.75 V | 0.26 V | 5.04 mS | 2.74, 2.80 |

Note that `bias` sets a lower current at ss_cold (0.58 mA), where VBP is 0.36 V.

## Headroom of the 2 mA inverter

The sizes above were replaced when the LNTA was moved to 2 mA for noise (`lnta-noise.md`). The source
drops are now near 0.18 V, so VBP stays at 0.35 V and VBN at 0.65 V at ss_cold, and the NMOS keeps
0.36 V of VDS against 0.13 V of Vdsat there (`benches/blocks/bias_loop.spice` of commit a081d67). Short channels
(0.3 um and 0.25 um) hold the widths to 200 um and 500 um.

## Headroom of the 2.8 mA inverter

The constant-gm bias raises the LNTA current where the mobility is low, so the hot corners at 1.08 V
set the headroom. Rdeg is 50 Ω, and the held receiver's operating point (code 7, schematics of commit
88ee381, at ss_hot and at the crossing ff_low_hot of `crossed/crossed.toml`) gives:

| at 1.08 V, 85 °C | ss, wcs passives (ss_hot) | ff, typical passives |
|---|---|---|
| LNTA current | 2.77 mA | 3.36 mA |
| I·Rdeg, NMOS | 0.154 V | 0.170 V |
| VDS / Vdsat, NMOS | 0.339 / 0.176 V | 0.319 / 0.186 V |
| VSD / Vdsat, PMOS | 0.435 / 0.213 V | 0.422 / 0.225 V |
| lowest VSD of a `bias` PMOS (M23) | 0.466 V | 0.534 V |
| lowest VDS of a `bias` NMOS mirror | 0.323 V (M30) | 0.296 V (M13) |
| VSD of the common-mode pair (M10, M11) | 0.372, 0.360 V | 0.370, 0.351 V |

M13 sits at the diode voltage of M29, 0.1 V above its Vdsat. In a first version of the common-mode
output (a working tree before commit 88ee381, not committed), M29 carried the full reference current and M10 kept only 0.294 V at ff, 1.08 V and 85 °C. M29
now carries half of it into a six times mirror, which lowers its diode voltage.
