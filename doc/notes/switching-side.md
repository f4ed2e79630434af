# Source resistance of the held receiver and the switching null

## Failure

The `noise`, `loop`, `model` and `codes` benches find the RF2 code on a receiver whose phase 0 is held on
(`held::deck`). Each baseband side of that deck is 100 Ω of the floating 200 Ω reference, the held
switch and an added series resistance, and the added resistance must make the side equal to what the
switching mixer presents. The first cut took the switching RSW from one drive level (1 mA from one
baseband node, mean drop over 60 to 100 ns), which also reads the switches' charge-injection offset as
resistance. With it each held side was 122.6 Ω at tt, and the search found code 7.

## What the switching circuit presents

A pilot current across RB of both halves of the I slice, at 10 MHz, is the Norton form of RB's noise.
Its ratio at the main and aux outputs gives the null of the cancellation directly. Scratch runs at tt
(commit 5f56875 with the former LO driver, code 7) gave these nulls, in fractional codes:

| receiver | null at 10 MHz |
|---|---|
| held, 2 Ω added per side | 3.55 |
| held, 6 Ω added per side | 4.57 |
| held, 10 Ω added per side | 5.59 |
| held, 15 Ω added per side (the first cut's 15.2 Ω) | 6.86 |
| switching (the `conv` transient with the pilot) | 4.6 |

The switching null asks for about 6.1 Ω per side, a side of 113.7 Ω, against 122.6 Ω in the first cut.
One step of the code is worth about 4 Ω of side resistance here.

The slope between two drive levels removes the offset, but the deck that takes it matters. With the
mixer alone and its baseband nodes open, the slope between ±0.2 mA of differential drive gave 98.1 Ω per
side at tt (a held deck cannot even reach that, because the reference and the held switch alone make
107.6 Ω). The receiver itself, with the current into the mixer read through a 0 V source, gave 114.1 Ω.
The quads share the RF nodes, and the gates overlap slightly at their edges, so the resistance one side
presents depends on how the other baseband nodes end. With each of the four baseband nodes ending in a
copy of RB at VCM, as the main TIAs' virtual grounds hold them, the mixer-only deck gives 114.4 Ω, within
0.3 Ω of the receiver. All three were run at tt on the same tree.

## Fix

`held::switching_side` drives ±0.2 mA differentially into the I baseband nodes of the switching mixer,
with its 100 Ω source, the LO from `lo_driver`, and every baseband node ending in RB at VCM. It reads the
mean differential voltage and the current into the mixer over 20 to 30 ns and takes the slope. The held
deck adds side − 100 Ω − RSW(held) per side. `noise` prints `switching_side_ohm` at every corner.

`conv` now checks the code on the switching circuit. Its transient carries the pilot (20 µA at 10 MHz,
one period of the 100 ns window, two periods of the tone) across RB of both halves of the I slice, and a
held deck runs the same pilot at every code. The switching null is where the in-phase ratio of the aux
to the main output, scaled over the codes by the held aux outputs, crosses one. `conv` prints
`held_null`, `switching_null` and `code_error`, their distance, which row `code_error` holds to one code.

The pilot's frequency took two tries, at tt on the working tree of commit 5f56875 with the former LO
driver. A 10 MHz pilot inside the 50 ns window of the tone is half a period long, and it leaked into the
tone's bin: the gain read 18.80 dB where the former run gave 19.54 dB. A 40 MHz pilot fits that window
twice, and its first held sweep put the null some ten codes below the range, but that sweep had the
p half's pilot on the wrong nodes (the RB search reused a variable name and overwrote the list of RB's
ends, fixed before any committed run). A corrected held sweep at 40 MHz on the tree of b35bb10 at tt puts
the null at 4.29 with 2 Ω and 7.38 with 15 Ω added per side, inside the range, so 40 MHz would have
served as well. The pilot stays at 10 MHz, the noise figure's IF, read over a 100 ns window in which
the tone makes two periods.

At tt on the tree of commit 1a9da1b (which also carries the new LO gate bias of `doc/notes/lo-start.md`),
`noise` found code 5 with a side of 114.3 Ω, and `conv` gave a held null of 4.75 and a switching null of
4.61, a code error of 0.13. Against the CI run of de1b5f1 (code 7), the tone's gain moved from 19.54 to
19.83 dB, because RF2 is larger at code 5, and the noise figure from 4.44 to 4.19 dB.
