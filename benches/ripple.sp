* ripple: held output under 100 mV, 1 MHz ripple on the stage supply
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../cells/sc_memcell.spice
.include ../cells/sc_miller.spice
.include ../cells/sc_pbias.spice
.include ../cells/sc_biasgen.spice
.include ../cells/slimcopy.spice
.include rig_source.spice
.include rig_load.spice

xdut vdd 0 iin iout iref phi1 phi2 slimcopy

.param vdd=3.3
* Eight periods: two of start-up, then the six windows that the figure reads.
.param tclock=0.5u periods=8
.param tstop={tclock+periods*tclk}

* STAGE SUPPLY WITH RIPPLE
* The ripple is exactly half the clock rate, so its phase against the clock is held fixed.
* rphase is the ripple phase at the first phi1 rising edge.
.param ripple=0 rphase=0 fripple=1meg
vdd vdd 0 sin({vdd} {ripple} {fripple} 0 0 {rphase-360*fripple*tclock})

* HELD INPUTS -20, 0 AND 20 UA, ONE PERIOD EACH, CHANGED IN PHI2
* Three levels against two ripple polarities repeat every six periods.
.param tstep={tclock+3*tclk/4}
isig 0 src pwl(0 -20u
+ {tstep+0*tclk} -20u {tstep+0*tclk+1n} 0 {tstep+1*tclk} 0 {tstep+1*tclk+1n} 20u
+ {tstep+2*tclk} 20u {tstep+2*tclk+1n} -20u {tstep+3*tclk} -20u {tstep+3*tclk+1n} 0
+ {tstep+4*tclk} 0 {tstep+4*tclk+1n} 20u {tstep+5*tclk} 20u {tstep+5*tclk+1n} -20u
+ {tstep+6*tclk} -20u {tstep+6*tclk+1n} 0 {tstep+7*tclk} 0 {tstep+7*tclk+1n} 20u
+ {tstep+8*tclk} 20u {tstep+8*tclk+1n} -20u {tstep+9*tclk} -20u {tstep+9*tclk+1n} 0
+ {tstep+10*tclk} 0 {tstep+10*tclk+1n} 20u {tstep+11*tclk} 20u {tstep+11*tclk+1n} -20u)

* PRECISION
* reltol is set again in the control block from this parameter, so that a rerun can tighten it.
* 1e-5 reads within 0.02 nA of 2e-7 at tt (doc/precision.md) in 60 % of the time of 1e-6, which
* keeps the deck at slow well within 8 minutes of one core.
.param precision=1e-5
.csparam precision={precision}
.options method=gear reltol=1e-5 vntol=1e-8 abstol=1e-13
.tran 2n {tstop}
.control
option reltol=$&precision
save v(phi1) v(phi2) i(viin) i(viout)
run
write ripple_off.raw v(phi1) v(phi2) i(viin) i(viout)
alterparam ripple=0.1
reset
option reltol=$&precision
run
write ripple_0.raw v(phi1) v(phi2) i(viin) i(viout)
alterparam rphase=90
reset
option reltol=$&precision
run
write ripple_90.raw v(phi1) v(phi2) i(viin) i(viout)
quit
.endc
.end
