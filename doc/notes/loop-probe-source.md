# Loop bench read the reference source

## Failure

The first `loop` run at tt failed on a loop gain below one at 10 kHz. The main TIA's op-amp input moved
by only 2 mV for 2.8 V at its output, so the feedback seemed cut. The held receiver's reference source
carries an AC magnitude of 1 V for the `.noise` runs, and the loop bench's `.ac` sweeps excited it
together with the Tian probe. Both baseband nodes swung by ±0.26 V from the source alone.

## Fix

The loop bench sets the reference source's AC magnitude to zero before the first sweep. The main loop then
showed 131° of margin at 696 MHz at tt, with the same figure for both halves (`loop` on the schematics
of commit a081d67). The op-amp changed in commit 56ec347, which superseded that margin (note on the
phase dip of `opamp3`).
