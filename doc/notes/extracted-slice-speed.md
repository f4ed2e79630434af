# Simulating the extracted slice

## Failure

The first `noise` run on the extracted slice took 6 min 52 s at tt, against 72 s on the schematic, and
each of its `.noise` decks took about 35 s. Every figure of this note comes from the working tree of
commit 6813f0a, whose slice still held the first LNTA, unless it names another run. Two causes were
found in the deck of code 9:

- Magic extracts one MOS per finger, so that slice held 810 transistors in place of 52, and both
  slices of the receiver use it. The slice drawn since commit 54e1f3b, with the larger LNTA and its
  VBN switch, holds 992 fingers, which merge into 54 devices (`make netlist layout extract` on commit
  2a73f3b, counted in `build/extracted/magic/slice.spice` and `build/extracted/slice.spice`).
- The body of each rppd resistor is a floating net that carries only capacitance, 164 of them in
  today's slice, and signoff ties each to ground through 1e15 ohm. Newton then fails at the first operating point and ngspice falls back to
  dynamic gmin stepping.

| deck `search_9` at tt | time |
|---|---|
| Magic's extraction as signoff writes it | 36.4 s |
| the same with a 1e12 ohm shunt on every node | 21.3 s |
| fingers merged | 12.9 s |
| fingers merged and a 1e12 ohm shunt on every node | 2.4 s |

## Fix

`make extract` runs `signoff extract` on the slice and then `layout/fingers.tcl`, which merges the
fingers that share gate, bulk, channel length and the pair of source and drain nets into one device
with `ng` fingers, summing the width and, net by net, the junction areas and perimeters. Nothing else
of the extraction changes. `signoff/tiara.toml` names this file as the slice's `extracted` netlist, so
signoff still matches it against the schematic and checks that it holds Magic's capacitance.
`[spice] options` adds `rshunt=1e12`, which loads every node with 1 pA/V.

The merged deck gives 16.0278 nV/√Hz of output noise against 16.0255 nV/√Hz from the finger-by-finger
deck (0.015 %), and the `noise` bench at tt took 1 min 54 s. These times were not taken again on the
larger slice of commit 54e1f3b, and the bench times of the last CI run are given in the README.
