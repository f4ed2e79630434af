resistive network of known noise figure at a set temperature
* @TEMP@ and @REFERENCE@ are filled in by the test
* floating 200 ohm reference, 10 ohm in series per side, 1 kohm load
.temp @TEMP@
vsrc a 0 dc 0 ac 1
@REFERENCE@
* the network itself stays at 27 C, so its noise figure must not move with .temp
rx1 p q 10 dtemp={27 - @TEMP@}
rx2 0 n 10 dtemp={27 - @TEMP@}
rl q n 1k dtemp={27 - @TEMP@}
.control
set num_threads=1
noise v(q,n) vsrc lin 1 10meg 10meg 1
setplot noise1
print all > noise.txt
.endc
.end
