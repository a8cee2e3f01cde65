* vout: held output current against output pin voltage
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../cells/sc_memcell.spice
.include ../cells/sc_miller.spice
.include ../cells/sc_pbias.spice
.include ../cells/sc_biasgen.spice
.include ../cells/slimcopy.spice
.include rig_source.spice

xdut vdd 0 iin iout iref phi1 phi2 slimcopy

.param vdd=3.3
.param tclock=200n
.param vbr=1.1                                             ; replaced by the bus voltage found in the first run

vdd vdd 0 {vdd}

* HELD INPUTS
* Zero for start-up, then -20, 0 and 20 uA for 14 periods each, changed in the middle of phi2.
* Level k reaches iin in phi1 window k+1 and the output pin in window k+2.
.param t0={tclock-tclk/4}
isig 0 src pwl(0 0 {t0+4*tclk} 0 {t0+4*tclk+tedge} -20u
+ {t0+18*tclk} -20u {t0+18*tclk+tedge} 0 {t0+32*tclk} 0 {t0+32*tclk+tedge} 20u)

* OUTPUT PIN
* Each level holds its first pin value for two windows, then steps by 50 mV per window, going up,
* down and up again so that the pin never jumps. Every step falls in the middle of phi2.
viout iout pin 0
vpin pin 0 pwl(0 {vbr-0.30}
+ {t0+8*tclk} {vbr-0.30} {t0+8*tclk+tedge} {vbr-0.25} {t0+9*tclk} {vbr-0.25} {t0+9*tclk+tedge} {vbr-0.20}
+ {t0+10*tclk} {vbr-0.20} {t0+10*tclk+tedge} {vbr-0.15} {t0+11*tclk} {vbr-0.15} {t0+11*tclk+tedge} {vbr-0.10}
+ {t0+12*tclk} {vbr-0.10} {t0+12*tclk+tedge} {vbr-0.05} {t0+13*tclk} {vbr-0.05} {t0+13*tclk+tedge} {vbr}
+ {t0+14*tclk} {vbr} {t0+14*tclk+tedge} {vbr+0.05} {t0+15*tclk} {vbr+0.05} {t0+15*tclk+tedge} {vbr+0.10}
+ {t0+16*tclk} {vbr+0.10} {t0+16*tclk+tedge} {vbr+0.15} {t0+17*tclk} {vbr+0.15} {t0+17*tclk+tedge} {vbr+0.20}
+ {t0+18*tclk} {vbr+0.20} {t0+18*tclk+tedge} {vbr+0.25} {t0+19*tclk} {vbr+0.25} {t0+19*tclk+tedge} {vbr+0.30}
+ {t0+22*tclk} {vbr+0.30} {t0+22*tclk+tedge} {vbr+0.25} {t0+23*tclk} {vbr+0.25} {t0+23*tclk+tedge} {vbr+0.20}
+ {t0+24*tclk} {vbr+0.20} {t0+24*tclk+tedge} {vbr+0.15} {t0+25*tclk} {vbr+0.15} {t0+25*tclk+tedge} {vbr+0.10}
+ {t0+26*tclk} {vbr+0.10} {t0+26*tclk+tedge} {vbr+0.05} {t0+27*tclk} {vbr+0.05} {t0+27*tclk+tedge} {vbr}
+ {t0+28*tclk} {vbr} {t0+28*tclk+tedge} {vbr-0.05} {t0+29*tclk} {vbr-0.05} {t0+29*tclk+tedge} {vbr-0.10}
+ {t0+30*tclk} {vbr-0.10} {t0+30*tclk+tedge} {vbr-0.15} {t0+31*tclk} {vbr-0.15} {t0+31*tclk+tedge} {vbr-0.20}
+ {t0+32*tclk} {vbr-0.20} {t0+32*tclk+tedge} {vbr-0.25} {t0+33*tclk} {vbr-0.25} {t0+33*tclk+tedge} {vbr-0.30}
+ {t0+36*tclk} {vbr-0.30} {t0+36*tclk+tedge} {vbr-0.25} {t0+37*tclk} {vbr-0.25} {t0+37*tclk+tedge} {vbr-0.20}
+ {t0+38*tclk} {vbr-0.20} {t0+38*tclk+tedge} {vbr-0.15} {t0+39*tclk} {vbr-0.15} {t0+39*tclk+tedge} {vbr-0.10}
+ {t0+40*tclk} {vbr-0.10} {t0+40*tclk+tedge} {vbr-0.05} {t0+41*tclk} {vbr-0.05} {t0+41*tclk+tedge} {vbr}
+ {t0+42*tclk} {vbr} {t0+42*tclk+tedge} {vbr+0.05} {t0+43*tclk} {vbr+0.05} {t0+43*tclk+tedge} {vbr+0.10}
+ {t0+44*tclk} {vbr+0.10} {t0+44*tclk+tedge} {vbr+0.15} {t0+45*tclk} {vbr+0.15} {t0+45*tclk+tedge} {vbr+0.20}
+ {t0+46*tclk} {vbr+0.20} {t0+46*tclk+tedge} {vbr+0.25} {t0+47*tclk} {vbr+0.25} {t0+47*tclk+tedge} {vbr+0.30})

* PRECISION
* reltol is set again in the control block from this parameter, so that a rerun can tighten it.
* 1e-5 reads within 0.0003 nA/mV of 2e-7 at tt (doc/precision.md) in 60 % of the time of 1e-6,
* which keeps the whole sign-off within its run-minutes.
.param precision=1e-5
.csparam precision={precision}
.options method=gear reltol=1e-5 vntol=1e-8 abstol=1e-13
.control
option reltol=$&precision
save v(iin)

* REFERENCE BUS VOLTAGE
* Control lines take no parameters, so the instants below are written out for tclock = 200 ns
* and tclk = 500 ns. Each reads 12 ns before the phi1 falling edge of window n, at 430n + n*500n.
tran 2n 1.95u
meas tran vbr_found find v(iin) at=1.93u
set vbr_value = $&vbr_found
alterparam vbr = $vbr_value
reset
option reltol=$&precision

* PIN SWEEP
* A reset clears the save list, so the vectors for the sweep are named here.
save v(phi1) v(phi2) i(viin) i(viout) v(iout) v(iin) v(src) v(vdd) v(xdut.bus2) v(xdut.xcells.drain1) v(xdut.xcells.boost)

tran 2n 23.95u
meas tran vbr_check find v(iin) at=15.43u

* STACK MARGINS AT BOTH PIN ENDS
* Windows 7, 33 and 35 sit at vbr - 0.3 V, windows 19, 21 and 47 at vbr + 0.3 V. The slave holds
* 70, 50 and 30 uA in the m, z and p windows. Only node voltages are read, because the extracted
* cell renames its devices. The margins bench gives VDSsat in track.
let d1 = v(xdut.xcells.drain1)
let casc = v(xdut.bus2) - v(xdut.xcells.drain1)
let boost = v(xdut.xcells.boost)
let pside = v(vdd) - v(xdut.bus2)
set windows = ( low_m low_z low_p high_m high_z high_p )
set instants = ( 3.93u 16.93u 17.93u 9.93u 10.93u 23.93u )
let k = 1
foreach window $windows
  foreach quantity d1 casc boost pside
    meas tran {$quantity}_$window find $quantity at=$instants[$&k]
  end
  let k = k + 1
end
let t1_vds_low_v = min(min(d1_low_m, d1_low_z), d1_low_p)
let t1_vds_high_v = min(min(d1_high_m, d1_high_z), d1_high_p)
let casc_vds_low_v = min(min(casc_low_m, casc_low_z), casc_low_p)
let casc_vds_high_v = min(min(casc_high_m, casc_high_z), casc_high_p)
* The booster is nearest vdd at the low pin end and nearest vss at the high end.
let boost_low_v = max(max(boost_low_m, boost_low_z), boost_low_p)
let boost_high_v = min(min(boost_high_m, boost_high_z), boost_high_p)
let pside_high_v = min(min(pside_high_m, pside_high_z), pside_high_p)

* BUS EXCURSION FROM WINDOW 4 ON
* At the end of every phase, source and bus nodes must be within 0.5 V of VBR. The peaks in the
* non-overlap gaps are printed only, because a bus with both switches open slews with the whole
* signal current. The output pin is forced over vbr +/- 0.3 V, so it is left out here.
let cycle = (time - 200n)/500n
let fraction = cycle - floor(cycle)
let ends = (cycle gt 4) and (((fraction gt 0.44) and (fraction lt 0.48)) or ((fraction gt 0.94) and (fraction lt 0.98)))
let rest = (cycle gt 4) and not ends
let held_deviation_v = 0
let gap_deviation_v = 0
foreach node v(src) v(iin) v(xdut.bus2)
  let deviation = abs($node - $vbr_value)
  let held_deviation_v = max(held_deviation_v, vecmax(deviation*ends))
  let gap_deviation_v = max(gap_deviation_v, vecmax(deviation*rest))
end
let vbr_shift_mv = 1e3 * (vbr_check - $vbr_value)
write vout.raw v(phi1) v(phi2) i(viin) i(viout) v(iout)

echo "vbr_v = $vbr_value"
echo "vbr_shift_mv = $&vbr_shift_mv"
foreach window low_m low_p high_m high_p
  foreach quantity d1 casc boost
    let value = {$quantity}_$window
    echo "{$quantity}_{$window}_v = $&value"
  end
end
echo "t1_vds_low_v = $&t1_vds_low_v"
echo "t1_vds_high_v = $&t1_vds_high_v"
echo "casc_vds_low_v = $&casc_vds_low_v"
echo "casc_vds_high_v = $&casc_vds_high_v"
echo "boost_low_v = $&boost_low_v"
echo "boost_high_v = $&boost_high_v"
echo "pside_high_v = $&pside_high_v"
echo "held_deviation_v = $&held_deviation_v"
echo "gap_deviation_v = $&gap_deviation_v"
if held_deviation_v > 0.5
  echo "Error: a source or bus node is more than 0.5 V from VBR at the end of a phase"
end
quit
.endc
.end
