# The planted RHP-zero fault and the drawn slice

## Failure

The first CI run with the extracted slice (commit 7a77b59) failed the fault `short_rhp_zero`. Its patch
wired the Miller capacitor of `opamp3` to N2 in the schematic only. Once `signoff/tiara.toml` gave the
slice its layout, every bench simulated `build/extracted/slice.spice`, which still held RZ. Signoff
matched that extraction against the patched schematic, found the nets Z and N2 of every op-amp
unmatched, and gave no value of `pm_aux` at any corner. A fault that yields no value is not caught.

## Fix

The patch now makes the same slip in both views: the schematic label of RZ's far end becomes N2, and
`layout/slice.tcl` draws a Metal1 strap from the RZ via across the resistor to its N2 end, so RZ is
shorted in the drawing as a designer would short it by a stray wire. The fault's build is
`make netlist layout extract`, so the copy is drawn and extracted again before the benches run.

The patched copy was drawn, extracted and run through `loop` at the four corners by
`signoff run signoff/tiara.toml --only faults` on the working tree of commit d060f14, which holds this fix (the run was stopped
before its clean baseline had finished, so its verdict was not printed). `pm_aux` read 35.7° at ff_cold,
43.3° at ss_cold, 55.9° at ss_hot and 43.5° at tt, against the 50° of the row, where the unpatched
slice gave 63.8° to 71.5° in the CI run of 7a77b59. The verdict on the fault comes from CI.
