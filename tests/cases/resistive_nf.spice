resistive network of known noise figure
* floating 200 ohm source, 10 ohm in series per side, 1 kohm load
vsrc a 0 dc 0 ac 1
rs a p 200
rx1 p q 10
rx2 0 n 10
rl q n 1k
.control
set num_threads=1
noise v(q,n) vsrc lin 1 10meg 10meg 1
setplot noise1
print all > noise.txt
.endc
.end
