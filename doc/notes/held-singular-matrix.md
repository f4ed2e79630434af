# Singular matrix in the held receiver's operating point

## Failure

After the constant-gm bias landed (schematics in a working tree between commits 1869da8 and 79bc091,
not committed), `loop` stopped at ss_hot and ss_cold with "Warning: singular
matrix: check node outqp" in `loop_xaux_p`, at the step from code 7 to code 8. ngspice printed the
warning in the first Newton step of an operating point, and the dynamic gmin stepping that followed
converged, but `bench::run` rightly fails a run on that line. `loop` at tt and ff_cold and `noise` at
every corner ran clean.

The warning was not tied to a defect of the circuit. With the previous `bias` in the same deck it was
gone, and so it was with either of two harmless edits to the new one: without the start-up device M9,
or with the two PMOS replica units R14 and R15 drawn as one resistor. A headroom run at ff, 1.08 V and
85 °C showed the same warning on an internal node of R15. The nodes named are those reached through
rppd alone, whose models give the solver little to pivot on in that first step.

## Fix

`signoff/tiara.toml` sets `rshunt=1e12` in its `[spice]` options, which puts 1 TΩ from every node to
ground in every deck of the receiver. The failing deck then ran with no warning. The shunt carries 1 pA
per volt, under a millionth of any bias current in the receiver. The same option also lets the
floating rppd bodies of the extracted slice converge (note on simulating the extracted slice).
