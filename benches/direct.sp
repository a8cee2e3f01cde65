* direct: full-scale sine samples fed straight into the stage, delayed by one clock period
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../cells/sc_memcell.spice
.include ../cells/sc_miller.spice
.include ../cells/sc_pbias.spice
.include ../cells/sc_biasgen.spice
.include ../cells/slimcopy.spice
.include rig_direct.spice
.include rig_load.spice

xdut vdd 0 iin iout iref phi1 phi2 slimcopy

.param vdd=3.3
.param tclock=200n periods=32
.param tstop={tclock+periods*tclk}

vdd vdd 0 {vdd}

* SIGNAL
* Full-scale sine samples at 3/32 of the clock, each held for a whole period and changed in the
* middle of phi2, while the source is steered into the dummy diode. Window k sees sample k-4,
* and windows 0 to 3 see zero input. A continuous sine would move during the master's track
* and add its tracking lag to the figure.
.param t0={tclock-tclk/4}
.param amp=20u step={3.14159265358979*3/16} tstep=5n           ; 3/32 of a turn a period
isig 0 src pwl(0 0
+ {t0+5*tclk} 0 {t0+5*tclk+tstep} {amp*sin(1*step)}
+ {t0+6*tclk} {amp*sin(1*step)} {t0+6*tclk+tstep} {amp*sin(2*step)}
+ {t0+7*tclk} {amp*sin(2*step)} {t0+7*tclk+tstep} {amp*sin(3*step)}
+ {t0+8*tclk} {amp*sin(3*step)} {t0+8*tclk+tstep} {amp*sin(4*step)}
+ {t0+9*tclk} {amp*sin(4*step)} {t0+9*tclk+tstep} {amp*sin(5*step)}
+ {t0+10*tclk} {amp*sin(5*step)} {t0+10*tclk+tstep} {amp*sin(6*step)}
+ {t0+11*tclk} {amp*sin(6*step)} {t0+11*tclk+tstep} {amp*sin(7*step)}
+ {t0+12*tclk} {amp*sin(7*step)} {t0+12*tclk+tstep} {amp*sin(8*step)}
+ {t0+13*tclk} {amp*sin(8*step)} {t0+13*tclk+tstep} {amp*sin(9*step)}
+ {t0+14*tclk} {amp*sin(9*step)} {t0+14*tclk+tstep} {amp*sin(10*step)}
+ {t0+15*tclk} {amp*sin(10*step)} {t0+15*tclk+tstep} {amp*sin(11*step)}
+ {t0+16*tclk} {amp*sin(11*step)} {t0+16*tclk+tstep} {amp*sin(12*step)}
+ {t0+17*tclk} {amp*sin(12*step)} {t0+17*tclk+tstep} {amp*sin(13*step)}
+ {t0+18*tclk} {amp*sin(13*step)} {t0+18*tclk+tstep} {amp*sin(14*step)}
+ {t0+19*tclk} {amp*sin(14*step)} {t0+19*tclk+tstep} {amp*sin(15*step)}
+ {t0+20*tclk} {amp*sin(15*step)} {t0+20*tclk+tstep} {amp*sin(16*step)}
+ {t0+21*tclk} {amp*sin(16*step)} {t0+21*tclk+tstep} {amp*sin(17*step)}
+ {t0+22*tclk} {amp*sin(17*step)} {t0+22*tclk+tstep} {amp*sin(18*step)}
+ {t0+23*tclk} {amp*sin(18*step)} {t0+23*tclk+tstep} {amp*sin(19*step)}
+ {t0+24*tclk} {amp*sin(19*step)} {t0+24*tclk+tstep} {amp*sin(20*step)}
+ {t0+25*tclk} {amp*sin(20*step)} {t0+25*tclk+tstep} {amp*sin(21*step)}
+ {t0+26*tclk} {amp*sin(21*step)} {t0+26*tclk+tstep} {amp*sin(22*step)}
+ {t0+27*tclk} {amp*sin(22*step)} {t0+27*tclk+tstep} {amp*sin(23*step)}
+ {t0+28*tclk} {amp*sin(23*step)} {t0+28*tclk+tstep} {amp*sin(24*step)}
+ {t0+29*tclk} {amp*sin(24*step)} {t0+29*tclk+tstep} {amp*sin(25*step)}
+ {t0+30*tclk} {amp*sin(25*step)} {t0+30*tclk+tstep} {amp*sin(26*step)}
+ {t0+31*tclk} {amp*sin(26*step)} {t0+31*tclk+tstep} {amp*sin(27*step)})

.options method=gear reltol=1e-5 abstol=1e-12 vntol=1e-7
.tran 2n {tstop}
.control
save v(phi1) v(phi2) i(viin) i(viout) v(src) v(iin) v(xdut.bus2) v(iout)
run

* The post reads the source and bus nodes at the phase ends from the raw file and prints their
* distance from VBR as a figure. It does not refuse the run, because a broken stage drives its
* buses to a rail in phi2 and a refused run would hide it.
write direct.raw v(phi1) v(phi2) i(viin) i(viout) v(src) v(iin) v(xdut.bus2) v(iout)
quit
.endc
.end
