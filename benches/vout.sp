* vout: held output current against output pin voltage
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../cells/sc_memcell.spice
.include ../cells/sc_miller.spice
.include ../cells/sc_pbias.spice
.include ../cells/sc_biasgen.spice
.include ../cells/slimcopy.spice
.include rig.spice

.param vdd=3.3
.param tclock=1u vbr=1.16
.param tstop={tclock+42*tclk}

vdd vdd 0 {vdd}

* HELD INPUTS -20, 0 AND 20 UA, 14 PERIODS EACH
isig 0 src pwl(0 -20u {tclock+14*tclk} -20u {tclock+14*tclk+1n} 0 {tclock+28*tclk} 0 {tclock+28*tclk+1n} 20u)

* PIN STEPS OF 50 MV FROM VBR-0.3 V, MOVED IN PHI2 WHILE THE OUTPUT SWITCH IS OPEN
.param t0={tclock+tclk/2+tclk/4}
vpin pin 0 pwl(0 {vbr-0.3}
+ {t0+1*tclk} {vbr-0.3} {t0+1*tclk+1n} {vbr-0.25} {t0+2*tclk} {vbr-0.25} {t0+2*tclk+1n} {vbr-0.2}
+ {t0+3*tclk} {vbr-0.2} {t0+3*tclk+1n} {vbr-0.15} {t0+4*tclk} {vbr-0.15} {t0+4*tclk+1n} {vbr-0.1}
+ {t0+5*tclk} {vbr-0.1} {t0+5*tclk+1n} {vbr-0.05} {t0+6*tclk} {vbr-0.05} {t0+6*tclk+1n} {vbr}
+ {t0+7*tclk} {vbr} {t0+7*tclk+1n} {vbr+0.05} {t0+8*tclk} {vbr+0.05} {t0+8*tclk+1n} {vbr+0.1}
+ {t0+9*tclk} {vbr+0.1} {t0+9*tclk+1n} {vbr+0.15} {t0+10*tclk} {vbr+0.15} {t0+10*tclk+1n} {vbr+0.2}
+ {t0+11*tclk} {vbr+0.2} {t0+11*tclk+1n} {vbr+0.25} {t0+12*tclk} {vbr+0.25} {t0+12*tclk+1n} {vbr+0.3}
+ r={t0}) 
