# Constant-gm bias of the LNTA

## Design

`bias` sets the LNTA current from a beta multiplier, so that the LNTA's Gm follows 1/R of an rppd
instead of (VDD − VGS)/R. M3 (24/2 µm) and M4 (four times M3, with R3 of 3.2 kΩ in its source) carry
equal currents through the PMOS mirror M5 and M6. The loop settles where gm of M3 is near 1/R3, at
23 µA at tt. M3 runs at about the current per square of the LNTA NMOS, so the LNTA's gm·Rdeg, and with
it Gm·Rdeg, stays nearly constant. M23 copies three times the reference into the NMOS replica M25.

M25 is the LNTA NMOS at exactly 1/40: the same 0.3 µm length and 5 µm fingers (two against 80), and
two of the LNTA's 1 kΩ degeneration units in series against its 20 in parallel. Its drain sits below
VBN by the drop on M24, a triode NMOS with its gate at VDD. The drop is larger at the slow corners,
where VBN sits further above the LNTA output level, so the replica's VDS follows the LNTA's.

The PMOS replica M26 (LNTA M2 at 1/40) takes its current from M30. M30 mirrors six times the current
of M29, which carries half the reference current from M27 plus the difference of the common-mode
pair M10 and M11. The common-mode loop therefore trims the PMOS replica current, and both pair
drains sit at diode levels near 0.3 V instead of at VBP.

| corner | reference | LNTA current | I_LNTA / (40 I_replica) | Gm | CM loop gain | pm_cm (block) |
|---|---|---|---|---|---|---|
| tt | 23.4 µA | 2.82 mA | 1.003 | 21.3 mS | 26.6 dB | 87.8° |
| ss_hot | 23.4 µA | 2.77 mA | 0.999 | 19.0 mS | 23.1 dB | 91.1° |
| ss_cold | 14.5 µA | 1.73 mA | 1.000 | 19.2 mS | 25.3 dB | 89.3° |
| ff_cold | 22.1 µA | 2.75 mA | 1.019 | 24.0 mS | 30.1 dB | 83.5° |

These figures come from `benches/blocks/bias_loop.spice` of commit 88ee381 at the corner of each row
(the real `bias` and four LNTAs, ideal aux TIAs with 510 Ω and 0.42 pF). In the held receiver of the
same commit (schematics) the ratio stays between 0.999 and 1.024 at the
locked corners and the six crossings of `crossed/crossed.toml` (fs and sf at 1.2 V, 27 °C; ff at
1.08 V, 85 °C; ss at 1.32 V, 85 °C; ss with bcs passives at 1.08 V, −40 °C; ff with wcs passives at
1.32 V, −40 °C). The highest is ff with wcs passives, where VBN sits 90 mV under the LNTA output.
Gm at ss_hot is 1.80 times the 10.55 mS of the previous bias at the same corner.

The bias draws 0.19 mW (ss_cold) to 0.48 mW (ff_cold). The reference current rises by about 10 %
from 1.08 V to 1.32 V at tt (channel-length modulation in the beta multiplier), which moves Gm by about
3 %.

## Replica ratio off by 3 %

The runs of this section and of the next were made in working trees between commits 56ec347 and
1869da8 that were not committed, at the corners that they name. The first replica, a diode-connected 1/40 NMOS with a 0.5 µm wide rppd of 40 times the LNTA's
length-for-width, gave I_LNTA/(40 I_replica) of 0.967 at ss_hot and 1.008 at ff_cold in a sizing run
of the reference, the replica and one LNTA (output held at 0.4533·VDD). Two causes add up:

- The rppd model widens every resistor by 6 nm, so the 0.5 µm replica resistor came out at 39.1 times
  the 20 µm one, not 40. With the replica's drain held at the LNTA output level, the ratio was 0.9855
  at every corner.
- The diode puts the replica's VDS at VGS, while the LNTA's drain sits at the aux TIA input. The
  difference runs from +0.16 V (ss_hot) to −0.04 V (ff_cold), and the 0.3 µm device moves by about
  0.2 % per 10 mV even with its degeneration.

The degeneration is now built from identical 2 × 7.5 µm units (20 in parallel in the LNTA, two in series
in the replica), which made the ratio 0.9999 with matched drains. The level shift M24 then brought the
spread from 0.978 to 1.028 (with a fixed 0.8 kΩ rppd in its place) down to 0.999 to 1.024.

## Aux output offset of the first VBP path

With M30 replaced by a long-channel NMOS mirror from the reference diode, the `noise` bench at tt
printed an aux output 29 mV below VCM (`out_vcm_offset_mv`). That mirror ran at 0.48 V of VDS against
0.31 V for its diode and sank 9 % more than the NMOS replica current, and the loop gain near 8 left a
ninth of the error. A copy of the NMOS replica as the sink fixed tt (3 mV) but went into triode at
ss_hot, where VBP is 0.33 V (25 mV of offset), and the common-mode pair lost its headroom at ff_cold,
where VBP is 0.66 V (−28 mV). Moving the pair's output onto the diode M29 solved both, and the largest
aux offset in the held receiver of commit 88ee381 is 11 mV (ff with wcs passives).
