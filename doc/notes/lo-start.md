# LO start and switch gate stress

## Design

Each mixer switch gate is coupled to its LO driver through a 3 pF MIM, so the gate swings by k·VDD
(k near 0.9) on top of a DC level that the gate bias sets. The gate bias now sets the gate's low level.
An NMOS of 4 µm in `lo_driver` (M33 to M36) ties each gate to VG while the opposite phase is high, and
a 100 kΩ rppd rests the gate at VG while the LO is idle. The gate therefore sits at VG when the first LO
edge arrives and rises to VG + k·VDD, which is its steady on-level, from the first pulse on.

`bias` makes VG = VCM/2 + 0.28·VDD from a 50 kΩ divider (R1, R2 and R16), and a 248 kΩ rppd (R17)
restores the current into VCM that the former divider supplied. VG is decoupled by a 3 pF MIM in
`lo_driver`, which supplies the restore charge.

| gate level | former design | this design |
|---|---|---|
| mean | VG | about VG + 0.25·k·VDD |
| off (low) | VG − 0.25·k·VDD | VG |
| on (high) | VG + 0.75·k·VDD | VG + k·VDD |
| rest, LO idle | VG | VG |

The coefficient 0.28 keeps the on-level of the former VG = (VCM + VDD)/2 within a few millivolts. The
held testbenches (`noise`, `loop` and the start of `conv`) hold or start the gates at VG + 0.9·VDD on
and VG off.

## Cause

In the former design the gate was biased through a 6.8 kΩ rppd to VG = (VCM + VDD)/2, so its mean was
VG. At rest the gate sits at VG, and the first pulse lifts it by the full k·VDD before the mean can
relax, 0.25·k·VDD above its steady on-level. VG had no decoupling, and its 50 kΩ source against the
four coupled gates gave a time constant near 0.6 µs, so the gates stayed high for many periods. The
kit rates the thin oxide at VGS ≤ 1.65 V at 125 °C (SG13G2 process specification, section 2.1).

## Fix

The gate is now restored to its low level rather than averaged. No gate can exceed VG + k·VDD, for
any LO pattern, because its only DC paths end at VG and the restore NMOS can only pull it back to VG.
The restore NMOS sees at most k·VDD across any two terminals. The rest resistor was raised from
6.8 kΩ to 100 kΩ, so that its pull on the gate mean leaves the low level only a few millivolts under VG
at ss_cold.

## Testbench

`lo_start` simulates `rx` (the real `bias`, the extracted I slice for both channels, `lo_driver` and
`mixer`) from its operating point, with no initial conditions. The four LO phases start after 2 ns of
rest, at 1 GHz from 50 Ω with 30 ps edges, and the run stops at 40 ns. The bench prints the largest
|VGS|, |VGD| and |VGB| of the eight switches over the whole run, and fails unless the high and low
levels of every gate in the last period are within 5 mV of those ten periods before. It runs with
reltol 1e-3 and a 10 ps step ceiling, in about 1.5 CPU-minutes a corner.

## Results

The former design is the tree of 2148ea2, and this design the tree of 9e5a2fe. Every figure is from
`lo_start`.

| design | corner | VGS (V) | VGD (V) | VGB (V) | gate levels |
|---|---|---|---|---|---|
| former | ff_cold | 1.558 at 5.1 ns | 1.558 | 2.159 | not settled (5.2 mV in ten periods), so the bench fails |
| this | tt | 1.182 | 1.182 | 1.730 | settled |
| this | ss_hot | 1.081 | 1.081 | 1.576 | settled |
| this | ss_cold | 1.089 | 1.090 | 1.589 | settled |
| this | ff_cold | 1.277 | 1.277 | 1.877 | settled, 0.1 mV in ten periods |
| this, reltol 1e-4 | ff_cold | 1.282 | 1.282 | 1.882 | settled, 4.4 CPU-minutes |

In the former design at ff_cold the gates still stood at 2.135 V high after 38 periods, against a
channel at VCM = 0.595 V. In this design the largest VGS at every corner is the steady on-level.

`conv` at tt on the tree of 9e5a2fe (trim code 7) gave 19.54 dB of gain, −17.33 dB of S11 and
36.75 mW. The CI run of de1b5f1 gave the former design the same gain and power at tt to the printed
digits.

The restore NMOS M33 to M36 saw at most 1.207 V of VGS or VGD at ff_cold (1.119 V at tt, 1.036 V at
ss_cold, 1.026 V at ss_hot), read with the same measurement from the gate and VG waveforms that these
`lo_start` runs wrote. The bench itself judges only the mixer switches.

VGB is not bounded by the 1.65 V rows. It equals the on-level of the gate, as in steady state of the
former design, while the channel is inverted and the oxide sees VGS.

## Open

The `conv` figure `gate_dc_error_mv` compares the gate mean with VG. With VG now the low level, it reads
about 0.25·k·VDD (265.8 mV in the `conv` run above), so its row fails until it is replaced.
