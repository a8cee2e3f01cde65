* source_ripple: one I0 source under 100 mV, 1 MHz ripple on the supply
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../cells/sc_pbias.spice
.include ../cells/sc_biasgen.spice
.include rig_lines.spice

.param vdd=3.3
.param ripple=0.1

* SUPPLY AND REFERENCE
vdd vdd 0 sin({vdd} {ripple} 1meg)
iref vdd iref 10u

* BIAS AND BOTH SOURCES
* The second source and the rig only load the lines as the stage does.
xbias iref vbp vcp vcl vcn vb6 vdd 0 sc_biasgen
xsrc out vbp vcp vdd sc_pbias
xload load vbp vcp vdd sc_pbias
xlines vbp vcp vcl vcn vb6 vdd line_loads
vout out 0 1.1
vload load 0 1.1

.options method=gear reltol=1e-6 vntol=1e-8 abstol=1e-13
.tran 2n 6u
.control
save i(vout)
run
meas tran i0_high max i(vout) from=3u to=6u
meas tran i0_low min i(vout) from=3u to=6u
let i0_ripple_na = (i0_high - i0_low) / 2 * 1e9
print i0_ripple_na
quit
.endc
.end
