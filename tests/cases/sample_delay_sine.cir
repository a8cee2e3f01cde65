Sample-and-delay model of ideal elements with a 0.1 % gain error
.param gain=1.001

* CLOCKS
vphi1 phi1 0 pulse(0 1.2 5n 1n 1n 244n 500n)
vphi2 phi2 0 pulse(0 1.2 255n 1n 1n 244n 500n)

* SIGNAL
* A node voltage of 1 V stands for 1 uA
bsig sig 0 v=20*sin(2*pi*187.5k*time)

* PREVIOUS STAGE
* It holds the signal at the end of phi2 and drives the input during phi1
s0 sig held phi2 0 sw1
cheld held 0 1p
eheld heldbuf 0 held 0 1
bprev 0 prev i=1u*v(heldbuf)*v(phi1)/1.2
viin prev 0 0

* MASTER AND SLAVE
s1 heldbuf master phi1 0 sw1
cmaster master 0 1p
emaster buffer 0 master 0 1
s2 buffer slave phi2 0 sw1
cslave slave 0 1p

* NEXT STAGE
bout 0 out i=1u*{gain}*v(slave)*v(phi1)/1.2
viout out 0 0

* A 1k on-resistance keeps the hold RC near the time step, because a much
* faster RC makes the trapezoidal integrator ring on the held values.
.model sw1 sw vt=0.6 vh=0 ron=1k roff=1e12

.control
set num_threads=1
save v(phi1) v(phi2) i(viin) i(viout)

* MULTI-PLOT FILE
* The main run sits between a short run and an AC plot, so only the
* last transient gives enough windows.
tran 1n 2u
write sine_multi.raw
set appendwrite
op
write sine_multi.raw
* 36 complete phi1 windows
tran 1n 18.1u
write sine_multi.raw
ac dec 2 1k 1meg
write sine_multi.raw

* SINGLE-PLOT FILES
unset appendwrite
setplot tran2
write sine.raw
set keep#branch
write sine_branch.raw
unset keep#branch
set filetype=ascii
write sine_ascii.raw
.endc
.end
