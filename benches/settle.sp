* settle: held current after a shortened slave track, against a full-length track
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

* The stage takes its phi2 from its own clock on node track2, while the rig's phi2 keeps clocking
* the previous and next stages at full width.
xdut vdd 0 iin iout iref phi1 track2 slimcopy

.param vdd=3.3
.param tclock=200n
.param twide={tedge+twidth}                                ; full-length track, 241 ns at half swing

vdd vdd 0 {vdd}

* FULL-SCALE STEPS
* The input alternates between -20 and 20 uA every period, changed in the middle of phi2, so
* every slave track is a 40 uA step, up and down in turn.
.param t0={tclock-tclk/4}
isig 0 src pulse(-20u 20u {t0} {tedge} {tedge} {tclk-tedge} {2*tclk})

* SLAVE TRACK
* Periods 0 to 4 and 41 to 42 track at full length, periods 5 to 40 for 60 to 230 ns in pairs,
* one of each step direction. Widths are given at half swing, with 1 ns edges through 200 Ohm.
.param t2={tclock+tclk/2}
rtrack2 clk2s track2 200
* Held high until tclock/2 like the rig clocks, so that the operating point converges.
vtrack2 clk2s 0 pwl(0 {vdd} {tclock/2} {vdd} {tclock/2+tedge} 0
+ {t2+0*tclk} 0 {t2+0*tclk+tedge} {vdd} {t2+0*tclk+twide} {vdd} {t2+0*tclk+twide+tedge} 0 {t2+1*tclk} 0 {t2+1*tclk+tedge} {vdd} {t2+1*tclk+twide} {vdd} {t2+1*tclk+twide+tedge} 0
+ {t2+2*tclk} 0 {t2+2*tclk+tedge} {vdd} {t2+2*tclk+twide} {vdd} {t2+2*tclk+twide+tedge} 0 {t2+3*tclk} 0 {t2+3*tclk+tedge} {vdd} {t2+3*tclk+twide} {vdd} {t2+3*tclk+twide+tedge} 0
+ {t2+4*tclk} 0 {t2+4*tclk+tedge} {vdd} {t2+4*tclk+twide} {vdd} {t2+4*tclk+twide+tedge} 0 {t2+5*tclk} 0 {t2+5*tclk+tedge} {vdd} {t2+5*tclk+60n} {vdd} {t2+5*tclk+60n+tedge} 0
+ {t2+6*tclk} 0 {t2+6*tclk+tedge} {vdd} {t2+6*tclk+60n} {vdd} {t2+6*tclk+60n+tedge} 0 {t2+7*tclk} 0 {t2+7*tclk+tedge} {vdd} {t2+7*tclk+70n} {vdd} {t2+7*tclk+70n+tedge} 0
+ {t2+8*tclk} 0 {t2+8*tclk+tedge} {vdd} {t2+8*tclk+70n} {vdd} {t2+8*tclk+70n+tedge} 0 {t2+9*tclk} 0 {t2+9*tclk+tedge} {vdd} {t2+9*tclk+80n} {vdd} {t2+9*tclk+80n+tedge} 0
+ {t2+10*tclk} 0 {t2+10*tclk+tedge} {vdd} {t2+10*tclk+80n} {vdd} {t2+10*tclk+80n+tedge} 0 {t2+11*tclk} 0 {t2+11*tclk+tedge} {vdd} {t2+11*tclk+90n} {vdd} {t2+11*tclk+90n+tedge} 0
+ {t2+12*tclk} 0 {t2+12*tclk+tedge} {vdd} {t2+12*tclk+90n} {vdd} {t2+12*tclk+90n+tedge} 0 {t2+13*tclk} 0 {t2+13*tclk+tedge} {vdd} {t2+13*tclk+100n} {vdd} {t2+13*tclk+100n+tedge} 0
+ {t2+14*tclk} 0 {t2+14*tclk+tedge} {vdd} {t2+14*tclk+100n} {vdd} {t2+14*tclk+100n+tedge} 0 {t2+15*tclk} 0 {t2+15*tclk+tedge} {vdd} {t2+15*tclk+110n} {vdd} {t2+15*tclk+110n+tedge} 0
+ {t2+16*tclk} 0 {t2+16*tclk+tedge} {vdd} {t2+16*tclk+110n} {vdd} {t2+16*tclk+110n+tedge} 0 {t2+17*tclk} 0 {t2+17*tclk+tedge} {vdd} {t2+17*tclk+120n} {vdd} {t2+17*tclk+120n+tedge} 0
+ {t2+18*tclk} 0 {t2+18*tclk+tedge} {vdd} {t2+18*tclk+120n} {vdd} {t2+18*tclk+120n+tedge} 0 {t2+19*tclk} 0 {t2+19*tclk+tedge} {vdd} {t2+19*tclk+130n} {vdd} {t2+19*tclk+130n+tedge} 0
+ {t2+20*tclk} 0 {t2+20*tclk+tedge} {vdd} {t2+20*tclk+130n} {vdd} {t2+20*tclk+130n+tedge} 0 {t2+21*tclk} 0 {t2+21*tclk+tedge} {vdd} {t2+21*tclk+140n} {vdd} {t2+21*tclk+140n+tedge} 0
+ {t2+22*tclk} 0 {t2+22*tclk+tedge} {vdd} {t2+22*tclk+140n} {vdd} {t2+22*tclk+140n+tedge} 0 {t2+23*tclk} 0 {t2+23*tclk+tedge} {vdd} {t2+23*tclk+150n} {vdd} {t2+23*tclk+150n+tedge} 0
+ {t2+24*tclk} 0 {t2+24*tclk+tedge} {vdd} {t2+24*tclk+150n} {vdd} {t2+24*tclk+150n+tedge} 0 {t2+25*tclk} 0 {t2+25*tclk+tedge} {vdd} {t2+25*tclk+160n} {vdd} {t2+25*tclk+160n+tedge} 0
+ {t2+26*tclk} 0 {t2+26*tclk+tedge} {vdd} {t2+26*tclk+160n} {vdd} {t2+26*tclk+160n+tedge} 0 {t2+27*tclk} 0 {t2+27*tclk+tedge} {vdd} {t2+27*tclk+170n} {vdd} {t2+27*tclk+170n+tedge} 0
+ {t2+28*tclk} 0 {t2+28*tclk+tedge} {vdd} {t2+28*tclk+170n} {vdd} {t2+28*tclk+170n+tedge} 0 {t2+29*tclk} 0 {t2+29*tclk+tedge} {vdd} {t2+29*tclk+180n} {vdd} {t2+29*tclk+180n+tedge} 0
+ {t2+30*tclk} 0 {t2+30*tclk+tedge} {vdd} {t2+30*tclk+180n} {vdd} {t2+30*tclk+180n+tedge} 0 {t2+31*tclk} 0 {t2+31*tclk+tedge} {vdd} {t2+31*tclk+190n} {vdd} {t2+31*tclk+190n+tedge} 0
+ {t2+32*tclk} 0 {t2+32*tclk+tedge} {vdd} {t2+32*tclk+190n} {vdd} {t2+32*tclk+190n+tedge} 0 {t2+33*tclk} 0 {t2+33*tclk+tedge} {vdd} {t2+33*tclk+200n} {vdd} {t2+33*tclk+200n+tedge} 0
+ {t2+34*tclk} 0 {t2+34*tclk+tedge} {vdd} {t2+34*tclk+200n} {vdd} {t2+34*tclk+200n+tedge} 0 {t2+35*tclk} 0 {t2+35*tclk+tedge} {vdd} {t2+35*tclk+210n} {vdd} {t2+35*tclk+210n+tedge} 0
+ {t2+36*tclk} 0 {t2+36*tclk+tedge} {vdd} {t2+36*tclk+210n} {vdd} {t2+36*tclk+210n+tedge} 0 {t2+37*tclk} 0 {t2+37*tclk+tedge} {vdd} {t2+37*tclk+220n} {vdd} {t2+37*tclk+220n+tedge} 0
+ {t2+38*tclk} 0 {t2+38*tclk+tedge} {vdd} {t2+38*tclk+220n} {vdd} {t2+38*tclk+220n+tedge} 0 {t2+39*tclk} 0 {t2+39*tclk+tedge} {vdd} {t2+39*tclk+230n} {vdd} {t2+39*tclk+230n+tedge} 0
+ {t2+40*tclk} 0 {t2+40*tclk+tedge} {vdd} {t2+40*tclk+230n} {vdd} {t2+40*tclk+230n+tedge} 0 {t2+41*tclk} 0 {t2+41*tclk+tedge} {vdd} {t2+41*tclk+twide} {vdd} {t2+41*tclk+twide+tedge} 0
+ {t2+42*tclk} 0 {t2+42*tclk+tedge} {vdd} {t2+42*tclk+twide} {vdd} {t2+42*tclk+twide+tedge} 0)

* PRECISION
* reltol is set again in the control block from this parameter, so that a rerun can tighten it.
* 1e-5 halves the time points of this 43-period deck against 1e-6 and gives the same settling
* times, which keeps the deck at slow within 8 minutes of one core.
.param precision=1e-5
.csparam precision={precision}
.options method=gear reltol=1e-5 vntol=1e-8 abstol=1e-13
.tran 2n {tclock+43*tclk+250n}
.control
save v(phi1) v(phi2) v(track2) i(viin) i(viout)
option reltol=$&precision
run
write settle.raw v(phi1) v(phi2) v(track2) i(viin) i(viout)
quit
.endc
.end
