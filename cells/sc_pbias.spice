* sc_pbias
.subckt sc_pbias out vbp vcp vdd
xmp drain vbp vdd vdd sg13_hv_pmos w=16u l=2u ng=2       ; I0 50 uA at gm/ID 3 (pmos tt L=2 table), low gm against vbp ripple
xmpc out vcp drain vdd sg13_hv_pmos w=12u l=1u ng=2      ; cascode at 4.2 uA/um (gm/ID 5, pmos tt L=1 table), small drain and overlap on the bus
xwvbp vbp vdd cparasitic c=1f                              ; gate line run beside the source's own vdd strap
.ends sc_pbias
