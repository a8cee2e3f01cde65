* sc_miller
.subckt sc_miller gate amp phi phid vb6 vbp vcp vcn vcl vdd vss
* AMPLIFIER, 1.5 TIMES T1 (k = 2/3)
xm3 drain3 gate vss vss sg13_hv_nmos w=12u l=2u ng=3     ; T3, three fingers of T1's size, shares its gate and density
xm3c amp vcn drain3 vss sg13_hv_nmos w=40u l=1u ng=4     ; cascode at gm/ID 9 (nmos tt L=1: 2.0 uA/um), small gate keeps its pole above the hold crossover
* TRACKING LOAD
xm4 drain4 g4 vdd vdd sg13_hv_pmos w=5u l=1u ng=1         ; T4, gm/ID 2.3 at 45 uA, VSG 1.5 V keeps T5 on at the low end
xm4c amp vcl drain4 vdd sg13_hv_pmos w=40u l=0.5u ng=4    ; cascode on its own bias vcl, keeps T4 out of triode at 105 uA
xm5 amp phi g4 vss sg13_hv_nmos w=0.5u l=0.45u ng=1       ; T5, small to keep its charge on C4 low, tens of kOhm is stable
xc4 g4 vdd cap_cmim w=31.6u l=31.6u                       ; C4 1.5 pF, bottom plate on vdd so that T4 holds through ripple, sized for T5 charge against tau4
* WIRE LOADS
xwg4 g4 vss cparasitic c=1f                               ; T4 gate line, shielded by vdd metal
xwc4 vdd vss cparasitic c=13f                             ; C4 bottom plate to substrate, estimated for its 1000 um2 of Metal5
xwamp amp vss cparasitic c=3f
xwvcl vcl vss cparasitic c=2f
.ends sc_miller
