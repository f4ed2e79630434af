# opamp3: phase dip inside the main loop's band

## Failure

The main TIA loop met its phase margin at the unity crossing (66° at ss_cold), but its phase fell to
−164° at 33.5 MHz, where the loop gain was still 16.7 dB. With the in-band margin printed by `loop`
(least 180° + phase wherever |T| > 1), the ss_cold run of the landed op-amp gave 16.0° against the
project's own bar of 30°. That run is the first row of the table below. The dip sits where the Miller-compensated cascade hands the loop over to the
feedforward inverter. A loss of 16 dB of loop gain, under large signals or from extraction, would have
put a crossing at that frequency.

## Attempts

Each variant below was run on the loop decks of the `loop` bench at ss_cold (main loop at code 8) and
ff_cold (code 15), with the aux loop at codes 0 and 15. The figures are the phase margin at the
crossing, the least in-band margin and the worst aux margin. None of these runs was committed. Each
was made on the schematics in a working tree between commits 364766f and 56ec347, which held the
op-amp of 364766f with the change of its row and the `loop` bench of 56ec347, the first to print the
in-band margin.

| variant | ss_cold main | ff_cold main | worst aux |
|---|---|---|---|
| landed: CC 0.7 pF, RZ 650 Ω, feedforward 16 units | 66.6° / 16.0° | 84.1° / 79.0° | 68.7° |
| CC 1.0 pF | 52.0° / −16.4° | not run | not run |
| CC 0.5 pF, RZ 1.2 kΩ | 102.9° / 39.6° | 35.4° / 35.4° | 43.0° (ff_cold) |
| CC 0.35 pF | 93.2° / 45.8° | not run | 46.4° (ss_cold) |
| CC 0.5 pF | 80.5° / 33.7° | 83.7° / 81.5° | 57.8° (ss_cold) |
| third stage halved | 41.7° / 41.7° at most (aux 19.7°) | 108.9° / 74.7° | 19.7° |
| third stage 1.5 times, CC 0.5 pF | 92.2° / 46.2° | 65.2° / 65.2° | 43.5° |
| feedforward 1.5 times, CC 0.5 pF | 98.1° / 44.1° | 93.5° / 86.4° | 73.6° |
| feedforward 1.25 times, CC 0.5 pF | 89.3° / 39.1° | 89.1° / 84.3° | 66.7° |

The run of the halved third stage at ss_cold printed a phase margin of 401.7°, because `loop` then
returned 180° + phase without reducing it. Reduced into (−180°, 180°], that margin is 41.7°. The
printed least in-band margin of 111.9° came from the same unreduced phases. Because the crossing counts
towards the in-band margin, the reduced in-band margin of that run is 41.7° at most. Every other figure
in the table lies inside (−180°, 180°] and is unchanged by the reduction.

A larger RZ lifts the in-band phase at ss_cold, but at ff_cold it flattens the cascade's gain at
high frequency and the loop then crosses near 2.8 GHz with 35° left. A weaker third stage makes the
dip deeper. A smaller Miller capacitor alone leaves the aux loop near 58°.

## Fix

CC is 0.5 pF (18 µm square) and the feedforward inverter is 1.25 times wider (120/40 µm), with RZ
unchanged at 650 Ω. The wider feedforward stage costs about 0.23 mA per op-amp at tt, 2.2 mW for the
eight. The 1.5 times wider stage was better by 5°, but its 4.3 mW are needed by the LNTA.

`signoff sim signoff/tiara.toml loop --samples 0` on the schematics of commit 56ec347 then gave the
figures below, at the corner of each row. They are superseded by the figures of the extracted slice in
the datasheet, because the `loop` bench has simulated the drawn slice since commit 6813f0a.

| corner | pm_main | pm_aux | least in-band margin | op-amp gain at 30 MHz |
|---|---|---|---|---|
| tt | 126.0° | 73.9° | 69.2° | 48.9 dB |
| ss_hot | 88.4° | 72.0° | 37.8° | 42.5 dB |
| ss_cold | 89.3° | 66.7° | 39.1° | 45.2 dB |
| ff_cold | 89.1° | 77.6° | 71.8° | 54.5 dB |

The planted fault (RZ shorted) still fails `pm_aux`, with 46° at code 15 at both ss_cold and ff_cold
(`loop` on the schematics of commit 56ec347 with the fault's patch applied). Since commit d060f14 the
fault shorts RZ in the layout as well, and its figures on the extracted slice are given in the note on
the planted RHP-zero fault.
