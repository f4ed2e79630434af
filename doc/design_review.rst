Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan,
and each change to the architecture gets the same review. Every finding below was shown with a failing
case worked by hand. The table gives the case, its severity, the fix or the reason for none, and the
bench or run that covers it. The figures that these benches print are in the README's table of results.

Findings on the first plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 15 25 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The LO gates are MIM-coupled, so at an operating point every gate sits at VG. Phase 0 cannot be
       held on in ``.noise`` or ``.ac``, and either all switches are off or G0 and G2 short the baseband pair.
     - Blocks the noise and loop rows
     - ``noise`` and ``loop`` leave ``lo_driver`` out and hold G0 at VG + 0.75·k·VDD and G1 to G3 at
       VG − 0.25·k·VDD through 1 kΩ
     - ``noise``, ``loop``; the held switch against the switching one in ``doc/notes/held-switch.md``
   * - R2
     - A combiner of 4 kΩ per branch adds 0.8 to 1.2 to the noise factor, so NF is 5.6 dB at tt and above
       6 dB at ss_hot.
     - Blocks ``nf_dsb`` at slow corners
     - 400 Ω per branch, in the NF budget; the loop bench loads each TIA with it
     - ``nf_dsb`` at every corner; ``loop``
   * - R3
     - A source of RES − RSW counts one RSW of switch noise as source noise, so NF reads 0.4 to 0.8 dB low.
     - False pass of ``nf_dsb``
     - A floating 200 Ω (4·RS) source is the reference, and one extra RSW per side counts as circuit noise
     - ``noise``; tcltest ``noise-1`` on a resistive network of known noise figure
   * - R4
     - A 100 Ω source returned to ground pulls 2.5 mA out of each baseband node through RB and RF1.
     - Blocks every row on such a bench
     - Every bench drives RFP and RFN from a floating source; ``mixer`` holds the RF nodes at VCM through
       high-ohmic rppd
     - Operating points printed by ``noise`` and ``startup``
   * - R5
     - The combined gain factor is 0.9, so RF1 = 1.1 kΩ gives 18.3 dB at tt and 17.0 dB with RSW = 20 Ω.
     - Costs most of the gain margin
     - RF1 ≈ 1.33 kΩ, CF1 ≈ 1.2 pF, op-amp gain ≥ 36 dB at 30 MHz
     - ``conv_gain`` at every corner
   * - R6
     - At ss, 1.08 V and −40 °C, VTN + |VTP| of short devices reaches the supply, the op-amp's gm falls
       about tenfold and the loop gain at 30 MHz falls to about 0 dB.
     - Blocks S11, gain and margins at ss_cold
     - Channel lengths chosen from the reverse short-channel effect; RHP-zero resistor for the lowest gm2
     - ``loop`` and ``conv`` at ss_cold; ``loop`` prints the op-amp gain at 30 MHz at every corner
   * - R7
     - Trim switches at VCM with their gates at VDD have about zero overdrive at tt and swamp a 3 % step.
     - Blocks ``rb_cancel`` at ss corners
     - Long-channel switches in high-ohm parallel branches, sized at ss_cold
     - Rows ``rf2_step_min`` and ``rf2_step_max`` from ``noise`` at every corner
   * - R8
     - LNTA gate bias resistors add Rb·(fhp/f)² to the input, about 2 on F at fhp = 1 MHz with 5 pF.
     - Blocks ``nf_dsb``
     - At least 10 pF per gate and fhp ≤ 100 kHz; a start-up path for the slow gate settling
     - ``nf_dsb``; ``cm_settle`` at every corner
   * - R9
     - The node pole RES·CN acts on the aux path alone; cancellation tops out at 16.5 dB with CN = 20 pF.
     - Costs the cancellation margin
     - CN ≈ 10 pF and RF2·CF2 = RF1·CF1 − RES·CN
     - ``rb_cancel`` and ``rb_cancel_mismatch``
   * - R10
     - Three rows did not say where their figure comes from, and no row showed the bias loop's stability.
     - Cannot be changed after locking
     - Every row labelled; ``pm_cm`` added
     - ``loop`` prints ``pm_cm_deg``
   * - R11
     - About 30 transients and 1,300 noise runs could take 20 to 40 minutes of CI on 8 cores.
     - Risk to the 30-minute aim
     - 200 ns ``conv`` runs, a coarse-then-fine trim search, faults aimed at short benches
     - CI wall time printed by ``.ci/run``

Cases from a second review of the plan
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 15 25 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Nothing reads the Q output, so swapped BBQP and BBQN in ``rx``, or a reversed code bus on the Q
       slice, would pass every row.
     - Wrong Q channel ships
     - ``conv`` reads the Q output too
     - Rows ``conv_gain_q`` (17 to 23 dB) and ``iq_phase`` (Q leads I by 85° to 95°)
   * - C2
     - A start-up detector that releases a fixed delay after VDD crosses a level passes a 100 ns ramp but
       leaves the LNTA gates 0.15 V behind after a 5 µs ramp.
     - Blocks ``cm_settle`` for slow ramps
     - ``bias`` holds SU until the supply has stopped rising; ``startup`` runs ramps of 100 ns, 5 µs and
       50 µs and takes the largest error from 1 µs after each ramp to its end
     - ``cm_settle``
   * - C3
     - The plan's ports give ``bias`` no aux sense inputs and no start-up control, so the common-mode loop
       closes on the replica alone.
     - Wrong final aux common mode
     - ``bias`` senses AUXIP, AUXIN, AUXQP and AUXQN and drives SU; ``lnta`` and ``slice`` take SU; the
       gate resistors and their switches are in ``lnta``
     - ``startup`` reads the aux output common modes; ``loop`` prints ``pm_cm_deg``
   * - C4
     - ``conv`` starts with each gate at VG, so the first on-levels are 0.23 V too high and RSW reads low
       in the window.
     - False pass of gain and S11 at ss_cold
     - ``conv`` starts each gate at its switching average
     - Row ``gate_dc`` (each gate's mean within 10 mV of VG over the window)
   * - C5
     - No transistor two-tone run exists, so a sign error in the model's cubic terms is seen nowhere.
     - IIP3 unchecked on transistors
     - A recorded transistor two-tone make target, compared with the model's IIP3 at tt within 3 dB and
       with the phase of its IM3 against the tones within 90° (``doc/notes/model.md``)
     - ``make twotone`` beside the ``model`` bench at tt (README, datasheet)

Review of the changed plan
--------------------------

The port and start-up changes of C2 and C3 went to one more reviewer before design work.

.. list-table::
   :header-rows: 1
   :widths: 5 40 15 25 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - At ss_cold the LNTA's NMOS gate sits near 0.7 V and its PMOS gate near 0.4 V, so an NMOS switch
       across the NMOS gate resistor (43 MΩ) or a PMOS switch across the PMOS one (108 MΩ) never conducts.
     - Blocks ``cm_settle`` at ss_cold
     - A PMOS switch on the NMOS gate side and an NMOS switch on the PMOS gate side, or transmission gates
     - ``cm_settle`` at ss_cold
   * - R13
     - With SU low the common-mode loop runs through the 1.6 µs gate network, so its crossover must stay
       below about 83 kHz; with SU high it settles with 1.5 µs, and a start more than 36 mV off fails
       ``cm_settle``.
     - Blocks ``cm_settle`` or ``pm_cm``
     - Limit the loop's range at the gates or preset it while SU is high; show the loop with SU low
     - ``pm_cm`` and ``cm_settle``
   * - R14
     - Spending 1.8 mW on the LNTA for 7.5 mS per half puts 0.4 V across each degeneration resistor, so the
       devices are in triode at ss.
     - Risk to gain, NF and IIP3 at ss
     - About 0.75 mA per inverter, gm/ID near 10, 0.2 V across Rdeg
     - ``conv`` and ``noise`` at ss corners
   * - R15
     - Series trim segments need an 18 Ω LSB switch at ss_cold, 475 µm wide, with 3.7 pF inside a
       feedback path whose CF2 is 0.18 pF.
     - Risk to ``pm_aux`` and area
     - Binary-weighted parallel branches from 62 kΩ to 7.75 kΩ, switches at the op-amp output end
     - ``rf2_step_min``, ``rf2_step_max``, ``pm_aux``
   * - R16
     - A gate whose driver is high at t = 0 starts 135 to 149 mV above its steady level, and its mean is
       15 mV off VG in the window for a gate time constant of 80 ns.
     - Blocks gain and S11 through ``gate_dc``
     - Every LO input starts low, so each gate starts at VG − 0.25·k·VDD; the gate time constant is kept
       under 60 ns
     - Row ``gate_dc``
   * - R17
     - A 50 µs ramp in a 20 µs run leaves an empty window, and a final value read at the last point can
       still be settling.
     - A start-up check that cannot run
     - Each ramp runs to 20 µs after its end, the final value is the mean of the last 1 µs, and an empty
       window prints no figure, so the row fails
     - ``cm_settle``

Review of the LNTA noise change
-------------------------------

The first transistor run gave a DSB NF of 7.1 dB at tt, with 41 % of the output noise from the LNTA
degeneration resistors. The LNTA was therefore moved to about 2 mA and 22 mS per device, with RF2
scaled down to keep Gm·RF2 = RF1/RES. This change went to a fresh reviewer before design work.

.. list-table::
   :header-rows: 1
   :widths: 5 40 15 25 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18
     - At 22 mS and 2 mA a long-channel PMOS needs 1.8 mm of width at L = 1 µm, whose 5.4 pF loses 27 % of
       Gm through a 20 pF coupling and adds 5.6 pF to each baseband node, so CF2 would have to be negative.
     - Blocks gain and cancellation
     - The LNTA keeps L ≤ 0.3 µm (its gates are AC-coupled with separate biases), each MIM is at least nine
       times the gate capacitance, and CF2 counts the LNTA input in CN
     - ``conv_gain``, ``rb_cancel``
   * - R19
     - Body effect and output resistance give Gm = 13.1 mS at tt and 11.7 mS at ss_hot, so an RF2 centred
       on 15 mS sits 10 to 12 % low and spends half of the trim range.
     - Risk to ``rb_cancel``
     - RF2 is centred on the simulated Gm (about 850 Ω)
     - ``noise`` prints the code found at each corner
   * - R20
     - At ss_cold the trim switches need about 160 µm at L = 1 µm, about 4.8 pF on the aux op-amp output at
       full code.
     - Risk to ``pm_aux`` at ss_cold
     - L = 0.5 µm switches; the loop bench loads the aux TIA with the real array
     - ``pm_aux`` at every code and corner
   * - R21
     - A switch at the op-amp output end sees the output swing, and its Ron doubles for +60 mV, so the trim
       alone limits the receiver to an IIP3 near −2 dBm at ss_cold and code 15.
     - Blocks ``iip3`` (hand estimate)
     - The switches sit at the op-amp input end of each branch, at the virtual ground
     - Row ``iip3`` on the model at every corner; ``make twotone`` at tt
   * - R22
     - The slice now draws about 13 mW, above its 12.4 mW budget, and the other budgets were cut without a
       reason.
     - Budget bookkeeping
     - The slice budget is 13.8 mW; the op-amp, LO and bias budgets stay as planned
     - ``power``
   * - R23
     - Scaled from the first run, the NF comes to about 5.0 dB at tt and 5.2 dB at ss_hot, not the plan's
       4 dB.
     - Less margin for extraction
     - The NF budget at tt is 5.0 dB, with at most 5.5 dB at every corner
     - ``nf_dsb`` at every corner

Review of the first receiver on transistors
-------------------------------------------

A reviewer read the landed netlists, benches and measurements and re-ran single decks of a CI run at one
corner each.

.. list-table::
   :header-rows: 1
   :widths: 5 40 15 25 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The noise reference followed ``.temp``, so at ss_hot it made 4kTR noise at 358 K. The ss_hot deck
       at code 5 printed 5.64 dB, and 6.26 dB with the reference at 290 K.
     - False pass of ``nf_dsb``
     - The reference resistor carries ``dtemp`` = 16.85 − T, written by ``meas::reference_resistor``
     - tcltest ``noise-temp-27``, ``noise-temp-85`` and ``noise-temp--40``; ``nf_dsb`` at every corner
   * - D2
     - The LNTA current was (VDD − VGS)/R of an rppd: 1.38 mA at ss_hot, 1.96 mA at tt and 2.73 mA at
       ff_cold. ss_hot set the worst NF, and at ff_cold the trim's null lay past code 15.
     - Blocks ``nf_dsb`` once D1 is fixed; trim range
     - A constant-gm reference in ``bias`` and a larger LNTA (R24 to R30)
     - ``nf_dsb`` at every corner; own row ``trim_code`` (code found within 1 to 14)
   * - D3
     - The main TIA loop's phase fell to −164° at 33.5 MHz with 16.7 dB of loop gain at ss_cold, while
       ``pm_main`` read 66° at the crossing.
     - Risk
     - CC 0.5 pF and a 1.25 times wider feedforward inverter (``doc/notes/opamp3-inband-dip.md``)
     - ``loop`` prints the least in-band margin of every TIA loop; own row ``inband_margin`` (at least 30°)

Review of the constant-gm bias and the larger LNTA
--------------------------------------------------

With the noise figure's reference at 290 K, the NF at ss_hot was 6.26 dB, because the
(VDD − VGS)/R bias let the LNTA current fall to 1.38 mA there, and the trim's null at ff_cold lay past
code 15. The plan moved the LNTA to a constant-gm bias with more Gm. A fresh reviewer worked the change
through before design work. The figures in the failing cases are the reviewer's estimates.

.. list-table::
   :header-rows: 1
   :widths: 5 40 15 25 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R24
     - 1.5 to 1.6 times the previous Gm misses 5.5 dB at ss_hot, because the coupling divider loses more
       with wider gates.
     - Blocks the 5.5 dB schematic budget of ``nf_dsb``
     - At least 1.75 times the previous Gm at ss_hot: 400/0.3 µm and 600/0.25 µm at 2.8 mA (tt), each
       20 pF coupling at least nine times its gate
     - ``nf_dsb`` at every corner
   * - R25
     - Above 0.19 V across Rdeg a PMOS or mirror falls under 0.3 V of VSD at 1.08 V and 85 °C and
       enters triode at ss_hot.
     - Risk to gain, NF and IIP3 at ss_hot
     - Rdeg 50 Ω; the common-mode pair's drains on diodes
     - ``doc/notes/lnta-headroom.md``; ``conv`` and ``noise`` at ss_hot
   * - R26
     - Gm tracking 1/R removes only about 7 % of the drift of the null at ff_cold.
     - Blocks the code range at ff_cold
     - The rest is RF1 (rppd) against the off-chip source resistance and the lower RSW; the array's centre
       moved by about 2.4 codes
     - The code found by ``noise`` at every corner, within 1 to 14
   * - R27
     - A reference stuck at zero gives VBN = 0, the common-mode loop turns the PMOS off, and ``startup``
       still passes with a dead LNTA.
     - False pass of ``cm_settle``
     - A start-up of the reference's own; SU held while the reference is not running; ``startup``
       reads the LNTA current
     - ``startup`` prints ``lnta_current_error_pct``, 100 for a dead LNTA
   * - R28
     - The reference reaches its full current only above about 0.85 to 0.94 V, so the LNTA couplings
       start far off.
     - Blocks ``cm_settle`` after slow ramps
     - SU is released only after the ramp, once the reference is good, and after a settling time
     - ``lnta_current_error_pct`` and ``cm_settle`` after ramps of 100 ns, 5 µs and 50 µs
   * - R29
     - RF2 falls by about 1.5 times with the larger Gm, so the LSB step falls to about 18 Ω, and the
       previous trim switches would take more than a quarter of a step at ss_cold.
     - Risk to ``rf2_step_min`` and ``pm_aux``
     - The switches were rescaled with RF2 (17 µm to 136 µm at L = 0.5 µm); the largest costs 0.19 of a
       step at ss_cold
     - Own rows ``rf2_step_min`` and ``rf2_step_max``; ``pm_aux`` at all 16 codes
   * - R30
     - The new in-band margin row fails as soon as it lands: the main loop's phase reaches −164° at
       33.5 MHz with 16.7 dB of loop gain at ss_cold, 16° of margin against 30°.
     - The own row ``inband_margin`` fails
     - The op-amp was reworked first (D3)
     - Own row ``inband_margin`` at every corner

Findings of the runs on the extracted slice
-------------------------------------------

These came from runs, not from a reviewer: the first ``make crossed`` (commit 8e6c0d8) and the first
CI run with the slice's layout (commit 7a77b59).

.. list-table::
   :header-rows: 1
   :widths: 5 40 15 25 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - ``startup`` read the LNTA current at ``xrx.xcore.xslice_i.xlnta_p.sn``, a node of the slice's
       schematic only; on the extracted slice ngspice refused the vector and every crossing gave no value.
     - Blocks ``cm_settle`` and ``lnta_start`` on the extraction
     - ``startup`` is a command bench that names the node as the slice's view has it
       (``doc/notes/crossed-corners.md``)
     - ``startup`` at every corner in CI; the crossings in ``doc/notes/crossed-corners.md``
   * - E2
     - The planted fault ``short_rhp_zero`` patched the schematic only; the extraction of the unpatched
       layout no longer matched it, ``pm_aux`` gave no value and the fault was not caught.
     - Blocks the fault check
     - The patch shorts RZ in the schematic and in ``layout/slice.tcl``; the fault rebuilds the layout and
       its extraction (``doc/notes/fault-rhp-zero-layout.md``)
     - The fault ``short_rhp_zero`` in ``signoff/tiara.toml``
   * - E3
     - ``conv2g`` ran its 1 GHz and 2 GHz transients one after the other and had not finished after
       30 minutes at tt, so ``gain_2ghz`` gave no value.
     - Blocks the stretch row ``gain_2ghz``
     - The two transients run at once, one ngspice each, with a 60-minute limit
       (``doc/notes/conv2g-time.md``)
     - ``gain_2ghz`` at tt

Findings while building the model
---------------------------------

These came from the first runs of the ``model`` bench at tt, not from a reviewer.

.. list-table::
   :header-rows: 1
   :widths: 5 40 15 25 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The slice's two-tone source was coupled through 1 µF. With RB the coupling settles in 120 µs, so
       its slow offset leaked into the 10 MHz bin, and the main output showed an IM3 eight times the
       true one. The model's op-amp terms took it up, and the model's IIP3 at tt read 7.5 dBm against
       11.6 dBm on transistors.
     - False fail of ``iip3``, false agreement of the cubic terms
     - 100 pF coupling (12 ns with RB, settled in the 200 ns before the window); the model's slice is
       driven with the voltage that the transistor slice saw, its IM3 included
     - ``model`` at every corner; the IIP3 record against ``make twotone``
   * - M2
     - The sign of the IM3 against the tones sat near ±90° at tt (−128° on transistors, −77° on the
       model), so a sign taken from it flips on a small phase error.
     - False disagreement of the two-tone record
     - The record compares the IM3 phase itself, within 90°
     - ``im3_phase_deg`` of ``model`` and ``make twotone``
   * - M3
     - Below 1 MHz the LNTA's gate bias resistors add noise as 1/f² through the coupling capacitors, and a
       white plus 1/f fit from 100 kHz and 10 MHz gave a flicker corner of 18.5 MHz.
     - Wrong noise parameters of the model
     - The fit uses 1 and 10 MHz and fails where the noise falls faster than 1/f
     - ``model`` prints each noise parameter

   * - M4
     - A second op-amp pole placed by the phase at 20 MHz (130 MHz for the aux op-amp at tt) left the
       model's aux loop, whose input carries no capacitance, a few degrees of margin, and the compressive
       cubic y − k3 y³ folds back beyond 1/√(3 k3). With the larger LNTA of a planted fault, the model's
       aux output passed the fold at 5.6 ns and its transient stopped.
     - A model that fails where the circuit only distorts
     - One pole matched in size at 20 MHz (the gains at the IF moved by less than 0.02 dB at tt); beyond
       0.8 of the fold, the op-amp output and the LNTA current go on with the slope they have there
     - ``tests/model.test``; the fault ``lnta_source_to_rail`` at every corner
   * - M5
     - The finger merge of the extraction writes each MOS's channel ends sorted by name. With the LNTA's
       sources on the rails, lntap moved to the source position and the bench's LNTA current probe, which
       looked for it at the drain, found no device.
     - False miss of a planted fault (a crash is no catch)
     - The probe takes either end of the channel
     - The fault ``lnta_source_to_rail`` at every corner

Review of the signed-off receiver
---------------------------------

Reviewers read the netlists, benches, measurements, layout and documents of the signed-off receiver and
re-ran single decks at one corner each. None of the findings failed a row, but V1 and V5 let a broken
design pass and V2 left the trim two codes from the switching circuit's null.

.. list-table::
   :header-rows: 1
   :widths: 5 40 15 25 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - ``meas::phase_margin`` returned 180° plus the unreduced phase. A 60 dB loop with poles at 100 kHz
       and 100 MHz reads 51.9°, and the same loop times −1 read 231.9°, which passed ``pm_main``,
       ``pm_aux``, ``pm_cm`` and ``inband_margin``. A sweep that unwrapped a whole turn off printed
       401.7° for a true 41.7° (``doc/notes/opamp3-inband-dip.md``).
     - False pass of every margin row
     - The margin fails unless the loop gain at the lowest frequency lies within ±90° of 0°, and every
       margin is reduced into (−180°, 180°]. Inside the band the margin is the phase's distance from
       −180°, so that the lead of an AC coupling at the lowest frequencies does not read as half a turn
       off (a first cut read the main loops' in-band margin as −180° at 40 kHz).
     - tcltest ``pm-2`` (51.9°), ``pm-6`` to ``pm-12``; ``loop`` at every corner
   * - V2
     - The held deck took the switching resistance from one drive level, which reads the switches'
       charge injection as resistance (1.59 Ω with no drive at tt). Each held baseband side was 122.6 Ω
       at tt where the switching receiver presents 114 Ω, so the search found code 7 where the
       switching null lies near code 5.
     - Wrong trim codes and an overstated cancellation
     - The switching side is the slope between ±0.2 mA of differential drive, with the 100 Ω source and
       every baseband node ending in a copy of RB at VCM as in the receiver. The mixer alone, with its
       baseband nodes open, reads 98 Ω at tt, because the quads share the RF nodes
       (``doc/notes/switching-side.md``).
     - ``noise`` prints ``switching_side_ohm`` at every corner; V3; tcltest ``slope-1`` to ``slope-4``
   * - V3
     - No bench compared the code found by the held search with the switching circuit.
     - The trim's only reference was the held emulation
     - ``conv`` drives a 10 MHz pilot current across RB of both halves of the I slice, coherent with its
       100 ns window, and takes the switching null from the main and aux outputs, scaled over the codes
       by the held receiver's pilot at every code
     - Row ``code_error`` (at most one code) at every corner; tcltest ``null-1`` to ``null-9``
   * - V4
     - With the LO started from rest and no initial conditions, the first pulse took a gate to 2.159 V
       at ff_cold, VGS = VGD = 1.558 V against the kit's 1.65 V, and the gates' mean relaxed over about
       1 µs. ``conv`` started the gates with ``.ic`` and ``startup`` kept the LO static.
     - Reliability
     - Each gate is pulled to VG by a small NMOS while the opposite phase is high, and rests at VG
       through 100 kΩ, so VG is the gates' low level and the first pulse lifts a gate only to
       VG + k·VDD. VG = VCM/2 + 0.28·VDD from ``bias``, decoupled by 3 pF (``doc/notes/lo-start.md``).
     - Bench ``lo_start`` with rows ``lo_start_vgs`` and ``lo_start_vgd`` at every corner
   * - V5
     - ``gate_dc`` could not fail, since a MIM-coupled gate biased through an rppd has the mean of its
       bias for any drive, and ``as_printed`` hid the tool's check of its 0.10 mV.
     - A row that cannot fail
     - The row and its exception are removed. ``conv`` prints the on-level overdrive of the I switches
       (mean gate high level less the baseband nodes' level and the switches' threshold)
     - Rows ``lo_start_vgs``, ``lo_start_vgd`` and ``switch_overdrive``
   * - V6
     - No test loaded the model's parameter fits, so a swapped sign or 3/4 for 4/3 left the tests green.
     - Untested measurement code
     - The fits moved into ``meas/fit.tcl`` unchanged in their results, with input checks
     - ``tests/fit.test`` and ``model-8`` to ``model-12`` of ``tests/model.test``
   * - V7
     - The datasheet's run table put the ``codes`` and two-tone runs inside the CI run they follow, notes
       gave figures without a run, one note gave 810 transistors where the extraction merges 992
       fingers into 54 devices, and ``tiara.toml`` called the rppd bodies floating metal.
     - Records that do not name their run
     - Every figure in the notes names its commit, bench and corner; ``doc/datasheet.tcl`` refuses runs
       of another commit, of a dirty tree or older than the sign-off report, and prints each run's commit
     - ``tests/runs.test``; ``doc/notes/README.md``
   * - V8
     - The op-amps' current follows VDD − VTN − VTP, so the core draws 57.2 mW at ff_cold (62.9 mW with
       the LO drivers) and no row binds power away from tt.
     - Power over the corners
     - The datasheet's power row gives the largest power with its corner and this cause. Current control
       of the op-amps is later work.
     - ``conv`` prints ``power_mw`` at every corner; the datasheet
   * - V9
     - The transistor two-tone at ss_hot gave +9.25 dBm with the IM3 at 170.4°, where the model gave
       +11.27 dBm and −66.3°: 2.0 dB and 123° apart, outside the model's own limit of 3 dB and 90°.
       The LNTA's cubic fit took the IM3 that the baseband nodes carry back from the main TIA, passed on
       by gm, for the LNTA's own, which gave g3 the wrong sign at tt and ss_hot, and the model had no
       compression of the mixer switches, whose IM3 dominates at ss_hot.
     - The model's cubic terms did not hold at its worst corner
     - The LNTA's g3 is fitted without its linear response to the baseband IM3, and ``mixer_bb`` carries
       a switch compression s3 + j·s3q, fitted from a two-tone run of the switching mixer
       (``doc/notes/model-im3-corners.md``)
     - ``make twotone`` at tt and ss_hot beside the ``model`` bench; tcltest ``model-13`` and
       ``distortion-1`` to ``distortion-6``

Review of the start-up trim plan
--------------------------------

A reviewer with only the specification and the changed plan worked its cases by hand. T1 and T2 bear on
the start-up trim, which is not built yet; their covering rows stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 15 25 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - A pilot of 2.7 kΩ rppd driven from low-impedance drivers loads the baseband node by 4.4 %, so the
       null the trim finds lies 1.2 to 1.7 steps from the operating one: code error 2 at every corner.
     - Breaks the trim row
     - Matched high-impedance current sources, at least 12 kΩ at 10 MHz, open when idle
     - ``trim_code_error`` at every corner (pending: the trim is not built yet)
   * - T2
     - The comparator's dead zone leaves out the TIA and LNTA offsets (about 3.5 mV σ at the combined
       output against 5.4 mV of residual a step); with a tie clearing the bit, tt lands 1.87 steps from
       the null in about 23 % of parts.
     - Breaks the trim row under mismatch
     - Correlated double sampling of consecutive pilot halves, a tie keeps the bit, comparator offset
       under half a step at 3σ
     - ``logic_failures`` (tie rule) and ``trim_code_error_mismatch`` (pending: not built yet)
   * - T3
     - A 10 MHz pilot is half a period of the 50 ns ``conv`` window, so the tone leaks 0.42 to 0.85 of
       its amplitude into the pilot's bin and the pilot into the S11 bin. A first cut here with the pilot
       inside a 50 ns window moved the gain by 0.7 dB.
     - Breaks the code check and S11
     - The ``conv`` transient with the pilot reads a 100 ns window, one period of the 10 MHz pilot and
       two of the tone; with it the tone's figures stayed within a rounding of the former run
     - ``conv`` figures before and after (``doc/notes/switching-side.md``, ``doc/notes/ci-time.md``);
       row ``code_error``
   * - T4
     - New benches on top of a 91-minute CI would take it past its 120-minute limit.
     - CI past its limit
     - Faster receiver transients, operating points from nodesets, short ``lo_start``; ``.ci/run``
       prints its wall and CPU time
     - ``.ci/run``: 1619 s and 161 CPU-minutes at commit b35bb10 (``doc/notes/ci-time.md``)
   * - T5
     - ``lo_start`` without the TIAs leaves the baseband nodes near 0 V and reads a false 2.15 V of
       gate voltage.
     - False failure
     - ``lo_start`` simulates the whole receiver, so the channels sit at VCM
     - ``lo_start`` at every corner

Findings on the datasheet
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 15 25 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - 1 nF coupling to a grounded source misses ``cm_settle`` at ff_cold. A 2 GHz LO does not convert
       at 1.08 V.
     - Misleads the user
     - The datasheet names both, the README the source
     - ``gain_2ghz`` at every corner (stretch)
