# The 2 GHz conversion bench and its time

## Failure

In the first CI run with the extracted slice (commit 7a77b59), `conv2g` at tt had not finished after
its 30 minutes, so the stretch row `gain_2ghz` gave no value. The bench ran the trim search and then two
transients of the receiver one after the other, at a 1 GHz and a 2 GHz LO, each of 200 ns at a 5 ps
step; the 1 GHz transient alone takes most of the 23 minutes that `conv` took at its slowest corner
in that run.

## Fix

The two transients do not depend on each other, so `conv2g` now runs them at once, one single-threaded
ngspice each (`bench::run_together`), and its time limit is 60 minutes. Nothing of the decks changed:
the same settling time, window and step. Run alone at tt (`signoff sim signoff/tiara.toml conv2g
--corner tt --samples 0`, working tree of 7a77b59 with this change), it took 23 min 40 s and printed a
gain of 19.54 dB at 1 GHz and 19.01 dB at 2 GHz, 0.53 dB apart against the 2 dB of `gain_2ghz`.
The 1 GHz gain is the one `conv` printed at tt in the CI run.
