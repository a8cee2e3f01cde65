* sine: full-scale sine delayed by one clock period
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
.param tramp=1u tclock=2u periods=36
.param tstop={tclock+periods*tclk}
.param fsig={3/32/tclk}

* STAGE SUPPLY, RAMPED FROM ZERO
vdd vdd 0 pwl(0 0 {tramp} {vdd})

* SIGNAL
isig 0 src sin(0 20u {fsig} {tclock})

.meas tran supply_current avg i(vdd) from={tclock+4*tclk} to={tclock+periods*tclk}
.meas tran power_mw param='-supply_current*vdd*1e3'

.options method=gear reltol=1e-5 abstol=1e-12 vntol=1e-7
.tran 2n {tstop}
.control
save v(phi1) v(phi2) i(viin) i(viout) i(vdd)
run
write sine.raw v(phi1) v(phi2) i(viin) i(viout)
quit
.endc
.end
