* sc_miller
.subckt sc_miller gate amp phi phid vb6 vbp vcp vcn vcl vdd vss
* AMPLIFIER, 1.5 TIMES T1 (k = 2/3)
xm3 drain3 gate vss vss sg13_hv_nmos w=12u l=2u ng=3     ; T3, three fingers of T1's size, shares its gate and density
xm3c amp vcn drain3 vss sg13_hv_nmos w=40u l=1u ng=4     ; cascode at gm/ID 9 (nmos tt L=1: 2.0 uA/um), small gate keeps its pole above the hold crossover

* TRACKING LOAD
xm4 drain4 g4 vdd vdd sg13_hv_pmos w=8u l=1u ng=2         ; T4, wide enough for T6's window at 95 uA, slow and cold
xm4c amp vcl drain4 vdd sg13_hv_pmos w=20u l=0.4u ng=2    ; cascode, short for a low VSG under the raised vcl, D3 on the middle stripe only
xc4 g4 vdd cap_cmim w=40.8u l=40.8u                       ; C4 2.5 pF, bottom plate on vdd so that T4 holds through ripple; larger divides T5's edge and the hold drift, settling bounds it

* COMMON-GATE BUFFER
xm6 y vb6 amp vss sg13_hv_nmos w=4u l=1u ng=2             ; T6, at the density of the vb6 stack's top diode, drain between the fingers
xmib drainib vbp vdd vdd sg13_hv_pmos w=3.2u l=2u ng=1    ; Ib 10 uA, a fifth of the I0 device
xmibc y vcp drainib vdd sg13_hv_pmos w=2u l=1u ng=1       ; Ib cascode, small drain at Y and D3

* T5, TRANSMISSION GATE FROM Y TO T4'S GATE
xm5n g4 phi y vss sg13_hv_nmos w=0.3u l=0.45u ng=1       ; smallest device, its channel charge sets the gain error on C4
xm5p g4 phib y vdd sg13_hv_pmos w=0.3u l=0.4u ng=1        ; smallest device, about the nMOS half's gate area so that their charges cancel
xinvn phib phi vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1   ; switch driver for T5's pMOS half, edge under 1 ns into its gate
xinvp phib phi vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1     ; twice the nMOS width for equal edges

* SB, Y INTO D3 IN HOLD
* Opens on the raw rising edge and closes only after the delayed falling edge, when G is isolated.
xsb1 y phi sbmid vdd sg13_hv_pmos w=0.3u l=0.4u ng=1       ; smallest device, its well faces D3 in hold
xsb2 sbmid phid amp vdd sg13_hv_pmos w=0.3u l=0.4u ng=1    ; as xsb1, passes only Ib

* SLEW PATH
* xabn runs at the density of the vb6 stack's bottom diode, so at D3's track level it draws less
* than the xabs current and the path is off. Once D3 rises about 0.15 V above that level, the
* surplus is mirrored ten times into Y and five times into a clamp at D3, so C4 takes T4's excess
* while D3 stays within about 0.5 V of its track level. Without the clamp D3 swings further and
* drags the storage gate through CM. xabe disables the path in hold.
xabs abd vbp vdd vdd sg13_hv_pmos w=1.6u l=2u ng=1        ; 5 uA trip current, in triode while the path is off
xabn abd amp abe vss sg13_hv_nmos w=0.8u l=2u ng=1        ; 2 uA at D3's track level, trips about 0.15 V above it
xabe abe phi vss vss sg13_hv_nmos w=1u l=0.45u ng=1       ; off in hold, under 10 mV at the trip current
xabd abd abd vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1       ; mirror input, off while xabs covers xabn
xabp y abd vdd vdd sg13_hv_pmos w=5u l=0.5u ng=2          ; ten times xabd, about 60 uA at 0.15 V above trip
xabq abg abd vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1       ; copy of xabd into the clamp
xabr abg abg vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1       ; clamp mirror input
xabc amp abg vss vss sg13_hv_nmos w=2.5u l=0.5u ng=1      ; clamp at D3, five times xabr, more stops the operating point converging at slow
xrab abg vss vss rhigh w=0.5u l=300u                        ; about 0.9 MOhm, so that abg is not left floating with the mirror off, which stopped the operating point at slow

* WIRE LOADS
xwg4 g4 vss cparasitic c=0.2f                             ; T4 gate line under its vdd shield, short hops to T5 and C4
xwc4 vdd vss cparasitic c=21.7f                           ; C4 bottom plate to substrate, 13 fF per 1000 um2 of Metal5
xwy y vss cparasitic c=1f                                 ; Y, Metal2 from T6's drain to T5, Ib, Sb and xabp
xwamp amp vss cparasitic c=3f                             ; D3 line from the Miller plate to T3, T4 and T6
xwvcl vcl vss cparasitic c=2f                             ; vcl feed to T4's cascode
.ends sc_miller
