* copy: staircase and alternating full-scale steps, held output against the previous held input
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
.param tclock=200n periods=31
.param tstop={tclock+periods*tclk}
.param tstep=5n vlimit=0.5

vdd vdd 0 {vdd}

* SIGNAL
* Each level is held for a whole period and changes in the middle of phi2, while the source
* is steered into the dummy diode. Level k reaches iin in phi1 window k+1 and iout in window k+2.
.param t0={tclock-tclk/4}
isig 0 src pwl(0 0
+ {t0+4*tclk} 0u {t0+4*tclk+tstep} 5u {t0+5*tclk} 5u {t0+5*tclk+tstep} 10u
+ {t0+6*tclk} 10u {t0+6*tclk+tstep} 15u {t0+7*tclk} 15u {t0+7*tclk+tstep} 20u
+ {t0+8*tclk} 20u {t0+8*tclk+tstep} 15u {t0+9*tclk} 15u {t0+9*tclk+tstep} 10u
+ {t0+10*tclk} 10u {t0+10*tclk+tstep} 5u {t0+11*tclk} 5u {t0+11*tclk+tstep} 0u
+ {t0+12*tclk} 0u {t0+12*tclk+tstep} -5u {t0+13*tclk} -5u {t0+13*tclk+tstep} -10u
+ {t0+14*tclk} -10u {t0+14*tclk+tstep} -15u {t0+15*tclk} -15u {t0+15*tclk+tstep} -20u
+ {t0+16*tclk} -20u {t0+16*tclk+tstep} -15u {t0+17*tclk} -15u {t0+17*tclk+tstep} -10u
+ {t0+18*tclk} -10u {t0+18*tclk+tstep} -5u {t0+19*tclk} -5u {t0+19*tclk+tstep} 0u
+ {t0+20*tclk} 0u {t0+20*tclk+tstep} 20u {t0+21*tclk} 20u {t0+21*tclk+tstep} -20u
+ {t0+22*tclk} -20u {t0+22*tclk+tstep} 20u {t0+23*tclk} 20u {t0+23*tclk+tstep} -20u
+ {t0+24*tclk} -20u {t0+24*tclk+tstep} 20u {t0+25*tclk} 20u {t0+25*tclk+tstep} -20u
+ {t0+26*tclk} -20u {t0+26*tclk+tstep} 20u {t0+27*tclk} 20u {t0+27*tclk+tstep} -20u
+ {t0+28*tclk} -20u {t0+28*tclk+tstep} 0u)

* BUS EXCURSION
* The bus voltage at zero input is read at the end of phi1 window 3. At the end of every later
* phase, source and bus nodes must be within vlimit of it. The peaks in the non-overlap gaps
* are printed only, because a bus with both switches open slews with the whole signal current.
.param tscore={tclock+3*tclk}
.csparam tclock={tclock} tclk={tclk} tscore={tscore} vlimit={vlimit}

* PRECISION
* reltol is set again in the control block from this parameter, so that a rerun can tighten it.
* 1e-5 reads within 0.005 nA of 2e-7 at tt (doc/precision.md) in 60 % of the time of 1e-6, which
* keeps the whole sign-off within its run-minutes.
.param precision=1e-5
.csparam precision={precision}
.options method=gear reltol=1e-5 vntol=1e-8 abstol=1e-13
.tran 2n {tstop}
.control
save v(phi1) v(phi2) i(viin) i(viout) v(src) v(iin) v(xdut.bus2) v(iout)
option reltol=$&precision
run

* PHASE ENDS, 20 NS BEFORE EACH FALLING EDGE
let cycle = (time - tclock)/tclk
let fraction = cycle - floor(cycle)
let ends = (time gt tscore) and (((fraction gt 0.44) and (fraction lt 0.48)) or ((fraction gt 0.94) and (fraction lt 0.98)))
let rest = (time gt tscore) and not ends
let zero = (cycle gt 3.44) and (cycle lt 3.48)
let vbr = mean(v(iin)*zero)/mean(zero)

* DEVIATION FROM VBR
let held_deviation_v = 0
let gap_deviation_v = 0
foreach node v(src) v(iin) v(xdut.bus2) v(iout)
  let deviation = abs($node - vbr)
  let held_deviation_v = max(held_deviation_v, vecmax(deviation*ends))
  let gap_deviation_v = max(gap_deviation_v, vecmax(deviation*rest))
end
print vbr held_deviation_v gap_deviation_v
if held_deviation_v > vlimit
  echo "Error: a source or bus node is more than $&vlimit V from VBR at the end of a phase"
end

write copy.raw v(phi1) v(phi2) i(viin) i(viout)
quit
.endc
.end
