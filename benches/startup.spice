rx start-up from a supply ramp with the LO static
* benches/startup.tcl fills in the corner, the cells and rx, the ramps, and the LNTA source nodes of the slice's view
@PREAMBLE@
.param tramp=100n

xrx rfp rfn lo0 lo1 lo2 lo3 outip outin outqp outqn d0 d1 d2 d3 vdd 0 rx
vdd vdd 0 pwl(0 0 {tramp} {vdd})

* LO inputs held low through their 50 ohm sources
vlo0 los0 0 dc 0
vlo1 los1 0 dc 0
vlo2 los2 0 dc 0
vlo3 los3 0 dc 0
rlo0 los0 lo0 50
rlo1 los1 lo1 50
rlo2 los2 lo2 50
rlo3 los3 lo3 50

* mid code, high bit tied to the ramping supply
rd0 d0 0 1k
rd1 d1 0 1k
rd2 d2 0 1k
rd3 d3 vdd 1k

* floating 100 ohm source without signal, output loads
rsrc rfp rfn 100
cloadip outip 0 0.5p
cloadin outin 0 0.5p
cloadqp outqp 0 0.5p
cloadqn outqn 0 0.5p

* reltol 1e-3 moves the errors by a few hundredths of their unit against 1e-4, at half the CPU time
.options method=gear reltol=1e-3
.control
set num_threads=1
set worst = 0
set worst_lnta = 0
set valid = 1

* each ramp read from 1 us after its end
foreach ramp @RAMPS@
  alterparam tramp=$ramp
  reset
  let tend = $ramp + 20u
  * steps up to 50 ns, because the ramps and the settling after them are slow; 10 ns moved the errors by
  * 0.03 mV and 0.06 % at tt
  tran 10n $&tend 0 50n
  let from = $ramp + 1u
  let late = time ge from
  let tail = time ge (tend - 1u)

  * common modes of the combined, main and aux outputs of both channels
  let cm_i = (v(outip) + v(outin)) / 2
  let cm_q = (v(outqp) + v(outqn)) / 2
  let cm_mi = (v(xrx.xcore.mainip) + v(xrx.xcore.mainin)) / 2
  let cm_mq = (v(xrx.xcore.mainqp) + v(xrx.xcore.mainqn)) / 2
  let cm_ai = (v(xrx.xcore.auxip) + v(xrx.xcore.auxin)) / 2
  let cm_aq = (v(xrx.xcore.auxqp) + v(xrx.xcore.auxqn)) / 2

  * final value as the mean of the last microsecond
  let err = 0
  foreach node cm_i cm_q cm_mi cm_mq cm_ai cm_aq
    let final = mean($node * tail) / mean(tail)
    let node_err = vecmax(abs($node - final) * late)
    echo ramp $ramp: $node ends at $&final V, largest distance $&node_err V
    if node_err > err
      let err = node_err
    end
  end
  if mean(late) le 0
    echo startup: no samples from 1 us after the $ramp ramp
    set valid = 0
  end
  echo ramp $ramp: largest common-mode error $&err V from 1 us after the ramp
  if err > $worst
    set worst = $&err
  end

  * LNTA current read as the drop on its NMOS degeneration, in both channels
  let lnta_err = 0
  foreach node @LNTA_SOURCE_I@ @LNTA_SOURCE_Q@
    let drop = v($node)
    let final = mean(drop * tail) / mean(tail)
    let node_err = vecmax(abs(drop - final) * late) / (abs(final) + 1e-9)
    * A dead LNTA would sit at its own final value, so a final drop under 25 mV (0.5 mA) counts as fully wrong.
    if final < 0.025
      let node_err = 1
    end
    echo ramp $ramp: $node drop ends at $&final V, largest relative distance $&node_err
    if node_err > lnta_err
      let lnta_err = node_err
    end
  end
  if lnta_err > $worst_lnta
    set worst_lnta = $&lnta_err
  end
end

* the figure exists only when every window held samples
if $valid > 0
  let cm_error_mv = $worst * 1000
  print cm_error_mv
  let lnta_current_error_pct = $worst_lnta * 100
  print lnta_current_error_pct
end
.endc
.end
