# Datasheet from the last signoff run

SUDO := $(if $(filter 0,$(shell id -u)),,sudo)

# One signoff sim runs the codes bench at all four corners, into build/signoff/tiara.sim.codes.
# Each run's commit is recorded beside its folder before it starts, because signoff empties the folder.
# A fresh machine has no package lists, so the install is tried again after an update.
.PHONY: datasheet
datasheet: netlist layout extract
	@command -v gnuplot > /dev/null || $(SUDO) apt-get install -y gnuplot-nox || \
		($(SUDO) apt-get update && $(SUDO) apt-get install -y gnuplot-nox)
	$(TCLSH) doc/runs.tcl build/signoff/codes.commit.txt
	signoff sim signoff/tiara.toml codes
	$(TCLSH) doc/datasheet.tcl
