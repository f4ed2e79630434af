# RF2 trim: where the null moves and the centre of the array

## Design

The cancellation condition is Gm·RF2 = RF1/RES. With the constant-gm bias, Gm·RF2 holds within about
2 % over the corners, because Gm follows 1/R of an rppd and RF2 is rppd. RF1 is rppd as well, but RES
is 2(RS + RSW) with the source resistance off chip. RF1/RES therefore moves with the rppd corner
(±10 %) and with RSW, and the trim must absorb both. The array was scaled to the new Gm and its centre
moved so that the nulls of every corner and crossing lie between codes 4 and 11: RF2 is
650 Ω at code 0 and 490 Ω at code 8 at tt, and every step stays between 2.5 % and 4.0 %.

| corner | null code | code found by `noise` | RB cancellation |
|---|---|---|---|
| tt | 6.87 | 7 | 47.4 dB |
| ss_hot | 5.04 | 5 | 39.0 dB |
| ss_cold | 4.81 | 5 | 41.6 dB |
| ff_cold | 10.20 | 10 | 46.0 dB |
| fs, 1.2 V, 27 °C | 6.63 | 7 | 43.0 dB |
| sf, 1.2 V, 27 °C | 7.27 | 7 | 44.7 dB |
| ff, 1.08 V, 85 °C | 7.18 | 7 | 43.1 dB |
| ss, 1.32 V, 85 °C | 6.94 | 7 | 47.2 dB |
| ss, bcs passives, 1.08 V, −40 °C | 10.66 | 11 | 35.5 dB |
| ff, wcs passives, 1.32 V, −40 °C | 4.52 | 5 | 40.5 dB |

The codes found and the cancellation come from `signoff sim signoff/tiara.toml noise` and
`signoff sim crossed/crossed.toml noise` at each corner, on the schematics of commit 88ee381 (the
array of commit 829d0b5). The null code is read from one `.ac` run of
the held receiver with a test source in series with RB of the I slice: the ratio of its main and aux outputs scales RF2 at the run's code to the RF2 of the
null, which is then placed in the table of RF2 against code. It agrees with a fit to the RB residuals
of the `noise` search within 0.05 code. The codes and cancellation of the extracted slice, in the
datasheet and in the note on crossed corners (commit 8e6c0d8), supersede this table.

## Null past code 13 at ff_cold

The runs of this section were made on the schematics in a working tree between commits 1869da8 and
829d0b5 that was not committed. With the array only scaled to the new Gm (R0 22.6 µm long, branches
55.1 µm), `noise` at ff_cold found code 13, with residuals of 1.07e-10, 5.5e-11 and 1.44e-10 V/√Hz at codes 12, 13 and 14, and the null of
the crossing ss with bcs passives lay at 13.4. The same runs at tt and ff_cold, at code 9, split the
change as follows:

| quantity at 10 MHz | tt | ff_cold | change |
|---|---|---|---|
| LNTA Gm | 21.47 mS | 24.30 mS | +13.2 % |
| aux transimpedance (RF2 at code 9) | 510.5 Ω | 455.4 Ω | −10.8 % |
| Gm times aux transimpedance | | | +1.0 % |
| main transimpedance (RF1) | 1320 Ω | 1185 Ω | −10.3 % |
| node impedance seen by RB (RES path) | 358 Ω | 342 Ω | −4.4 % |

With the LNTA already at the tt Gm·R, the drift comes from RF1 against the fixed source resistance,
and a third of it from the lower RSW. The nulls spanned 6.7 to 13.4 codes, so no wider range was
needed. Shortening every resistor of the array by 7 % (R0 to 21.0 µm, branches to 51.2 µm) moved all
nulls down by about 2.4 codes. CF2 follows the tt null (507 Ω) with RES = 122 Ω and the LNTA input of
1.32 pF in CN: 0.42 pF.
