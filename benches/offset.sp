* offset: held output at zero input, for the mismatch samples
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
* Three periods: the offset is read from window 2 (the post's --skip 2). In the 30 samples of a
* sign-off run at seven periods, windows 2 to 6 read within 0.035 nA of each other, and
* windows 2 and 3 within 0.024 nA of window 4.
.param tclock=200n periods=3
.param tstop={tclock+periods*tclk}

vdd vdd 0 {vdd}
isig 0 src 0

.options method=gear reltol=1e-5 vntol=1e-8 abstol=1e-13
.tran 2n {tstop}
.control
save v(phi1) v(phi2) i(viin) i(viout)
run
write offset.raw v(phi1) v(phi2) i(viin) i(viout)
quit
.endc
.end
