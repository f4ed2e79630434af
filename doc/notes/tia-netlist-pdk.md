# tia: child cells missing from the netlist

## Failure

`make build/netlist/tia_aux.spice` wrote the parent with the lines `xamp - opamp3 IS MISSING` and
`xrf2 - rf2_trim IS MISSING`, and exited 0. The shell had `PDK=sky130A`, which the Makefile's
`export PDK ?= ihp-sg13g2` does not override. The kit's xschemrc then sources the sky130A helper files,
and the project's own `append XSCHEM_LIBRARY_PATH` in `xschem/xschemrc` never runs, so `xschem/` is
not on the symbol path.

## Fix

The Makefile now sets `PDK=ihp-sg13g2` for every recipe, whatever the shell holds, and the netlist rule
fails when a netlist contains `IS MISSING`. With it, every TIA netlist lists its children (`opamp3` in
`tia_main`, `opamp3` and `rf2_trim` in `tia_aux`).
