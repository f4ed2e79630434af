# Bias start-up release

SU is released by a supply slope detector. A 2 pF MIM from VDD into a small NMOS diode converts the
ramp into current, and a 20 times mirror of that diode pulls SUN low against a weak PMOS source taken
from the bias reference. Because the pull-up exists only once the reference is up, SU is high during
the early ramp as well. After the ramp the diode node decays as C*n*UT/t, so the release delay after
the end of the ramp is nearly the same for every ramp rate, and SU always returns low.

## Release too late with the first pull-up

With the pull-up at 1/144 of the reference mirror, SU was released 11.7 to 13.9 us after the end of
the ramp at tt (`benches/blocks/bias_startup.spice`). Doubling the pull-up width brought it to 5.5 to
7.7 us at tt. The detection margin at a 50 us ramp is then about 4.5 times the threshold.

| corner | release after 100 ns ramp | after 5 us | after 50 us | aux CM error 1 us after 100 ns ramp |
|---|---|---|---|---|
| tt | 6.7 us | 6.2 us | 4.4 us | 0.9 mV |
| ss_cold | 15.3 us | 15.0 us | 13.4 us | 4.6 mV |
| ff_cold | 3.0 us | 2.7 us | 1.4 us | 0.5 mV |

These figures are for the 2 mA LNTA with 20 pF gate couplings and the bias replica at 1/40. While SU
is asserted, every LNTA gate is within 4 mV of its bias line 1 us after the fast ramp at ss_cold
(`gate_error_1us_mv`). At the release the switch charge moves the aux common mode by up to 7 mV (tt) and
10 mV (ff_cold), which settles with the gate time constant.

At ss_cold the release comes late and VBP is still 39 mV from its final value 1 us after the fast ramp,
because the reference current is lower there. The aux TIAs in this bench are ideal amplifiers with
RF2 = 900 ohm and CF2 = 0.37 pF, so the CM error must be checked again in the receiver `startup` bench.
