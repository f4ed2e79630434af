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
| tt | 7.7 us | 7.3 us | 5.5 us | 1.5 mV |
| ss_cold | 18.0 us | 17.6 us | 16.0 us | 17.2 mV |
| ff_cold | 3.4 us | 3.1 us | 1.8 us | 0.4 mV |

At ss_cold the release comes late and VBP is still 41 mV from its final value 1 us after the fast ramp,
because the reference current is lower there. The aux TIAs in this bench are ideal amplifiers with
RF2 = 2.2 kohm, so the CM error must be checked again in the receiver `startup` bench.
