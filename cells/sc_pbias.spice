* sc_pbias
.subckt sc_pbias out vbp vcp vdd
xmp drain vbp vdd vdd sg13_hv_pmos w=16u l=2u ng=2       ; I0 50 uA at gm/ID 3 (pmos tt L=2 table), low gm against vbp ripple
xmpc out vcp drain vdd sg13_hv_pmos w=40u l=1u ng=4      ; cascode at gm/ID 7, gm/gds near 250 (pmos tt L=1 table)
xwvbp vbp vdd cparasitic c=1f                              ; gate line run beside the source's own vdd strap
.ends sc_pbias
