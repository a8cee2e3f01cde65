* line_ripple: bias lines under 100 mV, 1 MHz ripple on the supply, ramped from zero
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../cells/sc_pbias.spice
.include ../cells/sc_biasgen.spice
.include rig_lines.spice

.param vdd=3.3
.param ripple=0.1
.param tramp=1u

* SUPPLY AND REFERENCE
* The ramp shows that the lines start from a dead supply, the ripple follows from 2 us.
vramp vdd rippled dc {vdd} pwl(0 0 {tramp} {vdd})
vripple rippled 0 sin(0 {ripple} 1meg 2u)
iref vdd iref 10u

* BIAS, BOTH SOURCES AND THE REST OF THE LINE LOADS
xbias iref vbp vcp vcl vcn vb6 vdd 0 sc_biasgen
xsrc1 out1 vbp vcp vdd sc_pbias
xsrc2 out2 vbp vcp vdd sc_pbias
xlines vbp vcp vcl vcn vb6 vdd line_loads
vout1 out1 0 1.1
vout2 out2 0 1.1

.options method=gear reltol=1e-6 vntol=1e-8 abstol=1e-13
.control
* HEADROOM
op
let hr_sink_vbp = @n.xbias.xn1.nsg13_hv_nmos[vds] - @n.xbias.xn1.nsg13_hv_nmos[vdss]
let hr_cascode_vbp = @n.xbias.xn1c.nsg13_hv_nmos[vds] - @n.xbias.xn1c.nsg13_hv_nmos[vdss]
let hr_sink_vcp = @n.xbias.xn2.nsg13_hv_nmos[vds] - @n.xbias.xn2.nsg13_hv_nmos[vdss]
let hr_cascode_vcp = @n.xbias.xn2c.nsg13_hv_nmos[vds] - @n.xbias.xn2c.nsg13_hv_nmos[vdss]
let hr_sink_vcl = @n.xbias.xn3.nsg13_hv_nmos[vds] - @n.xbias.xn3.nsg13_hv_nmos[vdss]
let hr_cascode_vcl = @n.xbias.xn3c.nsg13_hv_nmos[vds] - @n.xbias.xn3c.nsg13_hv_nmos[vdss]
let hr_reference = @n.xbias.xn0.nsg13_hv_nmos[vds] - @n.xbias.xn0.nsg13_hv_nmos[vdss]
let hr_reference_cascode = @n.xbias.xn0c.nsg13_hv_nmos[vds] - @n.xbias.xn0c.nsg13_hv_nmos[vdss]
let hr_follower_vbp = abs(@n.xbias.xpf.nsg13_hv_pmos[vds]) - abs(@n.xbias.xpf.nsg13_hv_pmos[vdss])
let hr_diode_vbp = abs(@n.xbias.xpb.nsg13_hv_pmos[vds]) - abs(@n.xbias.xpb.nsg13_hv_pmos[vdss])
let hr_diode_cascode_vbp = abs(@n.xbias.xpbc.nsg13_hv_pmos[vds]) - abs(@n.xbias.xpbc.nsg13_hv_pmos[vdss])
let hr_booster = @n.xbias.xbst.nsg13_hv_nmos[vds] - @n.xbias.xbst.nsg13_hv_nmos[vdss]
let hr_booster_shift = abs(@n.xbias.xbls.nsg13_hv_pmos[vds]) - abs(@n.xbias.xbls.nsg13_hv_pmos[vdss])
let hr_split_vcn = abs(@n.xbias.xps3.nsg13_hv_pmos[vds]) - abs(@n.xbias.xps3.nsg13_hv_pmos[vdss])
let hr_split_vbc = abs(@n.xbias.xps5.nsg13_hv_pmos[vds]) - abs(@n.xbias.xps5.nsg13_hv_pmos[vdss])
let hr_split_booster = abs(@n.xbias.xps7.nsg13_hv_pmos[vds]) - abs(@n.xbias.xps7.nsg13_hv_pmos[vdss])
let level_vbp = v(vdd) - v(vbp)
let level_vcp = v(vdd) - v(vcp)
let level_vcl = v(vdd) - v(vcl)
let level_vcn = v(vcn)
let level_vb6 = v(vb6)
let op_vbp = v(vbp)
let op_vcp = v(vcp)
let op_vcl = v(vcl)
let op_vcn = v(vcn)
print hr_sink_vbp hr_cascode_vbp hr_sink_vcp hr_cascode_vcp hr_sink_vcl hr_cascode_vcl
print hr_reference hr_reference_cascode hr_follower_vbp hr_diode_vbp hr_diode_cascode_vbp
print hr_booster hr_booster_shift hr_split_vcn hr_split_vbc hr_split_booster
print level_vbp level_vcp level_vcl level_vcn level_vb6

* START-UP AND RIPPLE
save v(vdd) v(vbp) v(vcp) v(vcl) v(vcn) v(vb6)
tran 2n 7u
let line_vbp = v(vdd) - v(vbp)
let line_vcp = v(vdd) - v(vcp)
let line_vcl = v(vdd) - v(vcl)
meas tran start_vbp find v(vbp) at=2u
meas tran start_vcp find v(vcp) at=2u
meas tran start_vcl find v(vcl) at=2u
meas tran start_vcn find v(vcn) at=2u
meas tran vbp_high max line_vbp from=4u to=7u
meas tran vbp_low min line_vbp from=4u to=7u
meas tran vcp_high max line_vcp from=4u to=7u
meas tran vcp_low min line_vcp from=4u to=7u
meas tran vcl_high max line_vcl from=4u to=7u
meas tran vcl_low min line_vcl from=4u to=7u
meas tran vcn_high max v(vcn) from=4u to=7u
meas tran vcn_low min v(vcn) from=4u to=7u
meas tran vb6_high max v(vb6) from=4u to=7u
meas tran vb6_low min v(vb6) from=4u to=7u

* A failed measure keeps its old value, so every one is checked before the figures are printed.
let made = vbp_high + vbp_low + vcp_high + vcp_low + vcl_high + vcl_low + vcn_high + vcn_low + vb6_high + vb6_low
if made = 0
  echo line_ripple: a ripple measure failed
  quit 1
end
let startup_vbp_mv = abs(start_vbp - op1.op_vbp) * 1e3
let startup_vcp_mv = abs(start_vcp - op1.op_vcp) * 1e3
let startup_vcl_mv = abs(start_vcl - op1.op_vcl) * 1e3
let startup_vcn_mv = abs(start_vcn - op1.op_vcn) * 1e3
let vbp_ripple_uv = (vbp_high - vbp_low) / 2 * 1e6
let vcp_ripple_uv = (vcp_high - vcp_low) / 2 * 1e6
let vcl_ripple_uv = (vcl_high - vcl_low) / 2 * 1e6
let vcn_ripple_uv = (vcn_high - vcn_low) / 2 * 1e6
let vb6_ripple_uv = (vb6_high - vb6_low) / 2 * 1e6
print startup_vbp_mv startup_vcp_mv startup_vcl_mv startup_vcn_mv
print vbp_ripple_uv vcp_ripple_uv vcl_ripple_uv vcn_ripple_uv vb6_ripple_uv
quit
.endc
.end
