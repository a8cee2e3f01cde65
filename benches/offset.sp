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
* Five periods: the offset is read from window 4, after start-up has settled. Against ten periods
* at reltol 1e-6, six mismatch samples moved by at most 0.007 nA with seven periods, and the 30
* samples of a sign-off run at seven periods moved by at most 0.018 nA read at window 4 alone.
.param tclock=200n periods=5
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
