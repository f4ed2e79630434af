# Bias start-up and SU release

## Design

The reference has its own start-up. While the reference carries no current, the weak PMOS M7 holds
STN high and M9 pulls the PMOS mirror gate PB low. Once the reference runs, M8 (M3 at 1/8) pulls STN
low. STN falls when the reference passes a third (ss_cold) to a half (ff_cold) of its final current, so
STN low is the reference-good condition.

SU shorts the LNTA gate resistors while it is high, so that the 20 pF couplings charge to VBN and VBP
in well under 1 µs. SUN, the inverse of SU, is pulled low by either of two devices:

- M15, during a supply ramp. The slope detector turns the ramp into current through the 2 pF C1 and
  the diode M14, and M15 mirrors it 48 times. After the ramp the diode current decays as C·n·UT/t.
- M28, while STN is high, so that SU stays asserted for as long as the reference is not good. A dead
  reference therefore leaves SU high and the LNTA gates at VBN = 0, which `startup` reports.

Once both release it, M16 (a small copy of the reference) charges the 2 pF C6 on SUN, so SU falls at
least 0.7 µs after the reference is good. M22 is weak, so that SU falls in about 50 ns.

The `startup` bench reads the LNTA current as the drop on the NMOS degeneration of one LNTA in each
channel. Its figure `lnta_current_error_pct` is the largest distance of that current from its final
value, from 1 µs after the end of each ramp, in percent of the final value, and reads 100 when the
final drop is under 25 mV (0.5 mA).

| corner | SU release after a 100 ns ramp | `cm_error_mv` | `lnta_current_error_pct` |
|---|---|---|---|
| tt | 7.9 µs | 3.06 | 0.77 |
| ss_hot | 9.5 µs | 5.24 | 4.08 |
| ss_cold | 9.8 µs | 4.97 | 4.51 |
| ff_cold | 6.5 µs | 4.04 | 0.25 |

The figures come from `signoff sim signoff/tiara.toml startup --corner CORNER --samples 0` on the
schematics of commit 88ee381, each the worst of the three ramps, which is the 100 ns ramp at every corner. The release
times come from the same receiver deck with SU probed. `startup` has simulated the extracted slice
since commit 7a77b59, and the datasheet's figures and those of the crossings in the note on crossed
corners supersede this table.

The LNTA current lags at the slow corners because VBN, loaded by four 20 pF gates, settles with about
0.35 µs. A 50 µs ramp at ff, 1.08 V and 85 °C, where M16 is strongest against the slope current
(1.4 µA against 2 µA), keeps SU asserted to the end of the ramp and releases it 5.5 µs later.

With the reference held dead (VN tied to VSS and M9 left out in a copy of commit 88ee381, a run at tt
made for this check only),
the LNTA drop ended at 0.7 mV, SU stayed high and `startup` printed `lnta_current_error_pct` = 100
and `cm_error_mv` = 73.

## GN behind VBN at ss_cold

The three failures below were met on the schematics in working trees between commits 56ec347 and
88ee381 that were not committed.

With only the PMOS switch M3 across the NMOS gate resistor, `startup` at ss_cold printed an LNTA
current 15.7 % low 1 µs after the 100 ns ramp. GN started 50 mV under VBN and took 2 µs to catch up,
because VBN is now 0.57 V and M3, with its n-well at VDD, is near threshold there. The NMOS M7 of
`lnta` (4/0.5 µm, 7 kΩ at ss_cold) now conducts beside it, and the figure at ss_cold is 4.5 %.

## SU not released at ss_cold

With M14 0.5 µm wide and M15 20 µm wide, SU was still high 14 µs after the ramp at ss_cold. In weak
inversion the narrow diode has a higher threshold, so M15 carried 211 times the diode current instead
of 40 and outweighed M16 long after the ramp. M14 and M15 now use the same 1 µm fingers.

## Release step at ff_cold

With M7 of `lnta` at 20/0.5 µm, `startup` at ff_cold printed a `cm_error_mv` of 37.6. When SU fell,
M7 dumped about 33 fC onto each NMOS gate (−2 mV), and the aux outputs stepped down by 15 mV before
the common-mode loop pulled them back. M7 at 4/0.5 µm and the slow SU edge bring the step to 4 mV.
