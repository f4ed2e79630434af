# Baseband model in ngspice

The baseband model describes the receiver as a complex envelope relative to the LO. Node `xi` carries
the real part of the RF envelope and node `xq` its imaginary part, and every voltage is a signal around
zero. `mixer_bb`, `opamp_bb` and `lnta_bb` are Verilog-A modules in `model/`, compiled by OpenVAF, and
`model/channel.spice` builds `slice_bb` and `rx_bb` from them with plain resistors and capacitors, whose
thermal noise follows the circuit temperature.

## Building and loading

`make model` compiles each module into `build/model/NAME.osdi`. ngspice loads the files from a
`.spiceinit` in the folder where it runs:

```
set num_threads=1
osdi /path/to/build/model/mixer_bb.osdi
osdi /path/to/build/model/opamp_bb.osdi
osdi /path/to/build/model/lnta_bb.osdi
```

You can put the same lines as `pre_osdi` commands at the top of the deck's control block instead.
Devices of an OSDI model take the prefix `N` (`nmix xi xq bbip bbin bbqp bbqn mixer`).

## Instances

Every parameter of both subcircuits can be set on the instance line, and parameters left out keep the
defaults in `model/channel.spice`:

```
.include model/channel.spice
x1 xi xq outip outin outqp outqn rx_bb k=0.85 phi=0.2 rsw=11.3 s3=1.5 s3q=0.8 rb=130 gm=0.02 a0m=2000 f1m=3meg
x2 bbp bbn outp outn mainp mainn auxp auxn slice_bb rb=130 rf1=1.5k gm=0.02 rcomb=400
```

Each subcircuit holds its own `.model` cards with `{expressions}` of its parameters. ngspice 45 copies
such a card for every instance, so two instances in one deck keep different values. The internal nodes
keep their names under the instance path, for example `v(x1.xi.lntap)` for the LNTA output of the I
slice in `x1` and `v(x2.inmn)` for a main TIA input of `x2`.

| subcircuit | ports |
|---|---|
| `rx_bb` | `xi xq outip outin outqp outqn` |
| `slice_bb` | `bbp bbn outp outn mainp mainn auxp auxn` |

## Signs

The LNTA pulls its output current out of the aux TIA input, and the TIA inverts again, so the aux path
has the gain +gm·Z2 while the main path has −Z1/RB. The crossed combiner then adds the two signals.

For an envelope above the LO (`xq` 90° behind `xi`), the Q outputs of `rx_bb` lag the I outputs by 90°.
The transistor receiver's Q output leads I by 90° for a tone above the LO, so you must invert Q, or drive
`xq` with the negative imaginary part of the envelope, before you compare the two.

## Switch compression

`mixer_bb` compresses its envelope current with the RF level. With x the RF envelope and u = x − kc·vb
the drop across the switches, the current is (u / rsw)(1 − (s3 + j s3q)|x|²), with s3 and s3q in 1/V².
A positive s3 compresses, and s3q turns the IM3 in phase. Two tones of envelope amplitude A at the RF
nodes, with the baseband pairs shorted, give an IM3 current of −(s3 + j s3q) A³ / rsw at 2 f1 − f2.
The change is held to a quarter of the current, so that a large drive cannot reverse it. Both default
to 0, a linear mixer, and an AC run sees neither because it starts from x = 0.

## Workarounds

The switch noise of `mixer_bb` must reach both the RF nodes and the baseband pairs as one correlated
source. Each part is therefore made as a noise current into an internal node with 1 S to ground, and
the node voltage is used in both places.

A `.noise` run of one frequency point makes no integrated-noise plot, so the plot numbers of later runs
shift. Read `onoise_spectrum` right after each run rather than by plot name.
