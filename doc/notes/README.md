# Design notes

Each note records a failure met in the receiver or its benches, with its cause and fix, or the result of
a run that is kept for reference. Every figure in a note names the commit, bench and corner of its run,
and a figure that a later design replaced says so.

## Design failures and their fixes

| note | what it records |
|---|---|
| [LNTA noise and transconductance](lnta-noise.md) | the LNTA's degeneration noise, the 2 mA inverter and the 2.8 mA inverter that met the noise figure at ss_hot |
| [LNTA transconductance and gate headroom](lnta-headroom.md) | Gm below the hand estimate, VBP near the rail, and the headroom of each later LNTA |
| [Constant-gm bias of the LNTA](bias-constant-gm.md) | the beta-multiplier bias with its exact 1/40 replica, the replica's 3 % error and the first VBP path's aux offset |
| [Bias start-up and SU release](bias-startup.md) | the reference's start-up, the SU release after a supply ramp and three start-up failures |
| [opamp3: loop stability with a weak feedforward stage](opamp3-aux-stability.md) | the aux TIA loop of the first op-amp and the feedforward fix |
| [opamp3: phase dip inside the main loop's band](opamp3-inband-dip.md) | the in-band phase dip of the main loop, the variants tried and the CC and feedforward fix |
| [RF2 trim: scaling to the 2 mA LNTA and the switch position](rf2_trim-switch-position.md) | the trim array's sizes and why its switches sit at the virtual ground |
| [RF2 trim: where the null moves and the centre of the array](rf2_trim-centre.md) | the null code at every corner and crossing, and the shortened array |
| [lo_driver gate edges](lo_driver-edges.md) | the driver taper and the edges that stay above 40 ps at the ss corners |
| [LO start and switch gate stress](lo-start.md) | the first LO pulses that took a gate to 1.56 V VGS, and the gate's low level set by a restore NMOS |
| [Source resistance of the held receiver and the switching null](switching-side.md) | the held deck's side resistance taken from the switching mixer with its baseband nodes ended in RB, and the pilot that checks the code on the switching circuit |

## Bench and tool notes

| note | what it records |
|---|---|
| [Phase margin of a loop of the wrong sign](loop-margin-sign.md) | the unreduced margin that passed a loop of the wrong sign, and the in-band margin that read a low-frequency lead as −180° |
| [Held switch against the switching one](held-switch.md) | why the held benches add a series resistance to match the switching RSW (its one-level measurement is superseded by the switching side note) |
| [CI time](ci-time.md) | what each speed change of the receiver transients and benches saved, and how the figures moved |
| [Loop bench read the reference source](loop-probe-source.md) | a loop gain spoilt by the reference source's AC magnitude |
| [Singular matrix in the held receiver's operating point](held-singular-matrix.md) | the 1 TΩ shunt on every node of the receiver's decks |
| [Simulating the extracted slice](extracted-slice-speed.md) | the finger merge of the extraction and the shunt on the rppd bodies |
| [The 2 GHz conversion bench and its time](conv2g-time.md) | the two transients of `conv2g` run at once to fit its time limit |
| [The planted RHP-zero fault and the drawn slice](fault-rhp-zero-layout.md) | a fault made in the schematic only, and its patch on both views |
| [tia: child cells missing from the netlist](tia-netlist-pdk.md) | xschem netlists that lost their children under another PDK setting |
| [Baseband model in ngspice](model-equations.md) | how you build, load and instantiate the Verilog-A model, and its signs |
| [Model IM3 at ss_hot](model-im3-corners.md) | the LNTA cubic fit that took the main TIA's IM3 for its own, the switches' compression, and the two attempts |
| [Baseband model and its block runs](model.md) | where each model parameter is taken from, what the model leaves out and the trouble met |

## Records

| note | what it records |
|---|---|
| [Crossed corners](crossed-corners.md) | the six crossings of process, passives, supply and temperature, with their results |
| [The planted LNTA degeneration fault](fault-lnta-degeneration.md) | the quarter-length degeneration fault, its effect and the rows that catch it |
