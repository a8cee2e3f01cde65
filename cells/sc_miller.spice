* sc_miller
.subckt sc_miller gate amp phi vcn vcl vdd vss vd3 vbn
* AMPLIFIER, 1.5 TIMES T1 (k = 2/3)
xm3 drain3 gate vss vss sg13_hv_nmos w=12u l=2u ng=3     ; T3, three fingers of T1's size, shares its gate and density
xm3c amp vcn drain3 vss sg13_hv_nmos w=40u l=1u ng=4     ; cascode at gm/ID 9 (nmos tt L=1: 2.0 uA/um), small gate keeps its pole above the hold crossover

* TRACKING LOAD
xm4 drain4 g4 vdd vdd sg13_hv_pmos w=5u l=1u ng=1         ; T4, gm/ID 2.3 at 45 uA, VSG 1.5 V keeps T5 on at the low end
xm4c amp vcl drain4 vdd sg13_hv_pmos w=32u l=1u ng=2      ; gm/ID 4.5 at 105 uA (pmos tt L=1: 3.3 uA/um), low VSG leaves room for T4's VSD at slow
xm5 ea phi g4 vss sg13_hv_nmos w=0.5u l=0.45u ng=1        ; T5, small to keep its charge on C4 low
xc4 g4 c4 cap_cmim w=40u l=40u                            ; C4 2.4 pF, bottom plate to vdd through xrc4, so 1.6 fF of ground load on the gate line moves VSG4 by 67 uV for 100 mV
xrc4 c4 vdd vss rhigh w=1u l=7u                           ; about 10 kOhm, zero of the D3 loop near 7 MHz, on the vdd side so its body load stays off the gate line

* D3 AMPLIFIER
* In track D3 is held at vd3, so CM carries no supply ripple into the storage gate.
xda1 mirror amp tail vss sg13_hv_nmos w=16u l=2u ng=2     ; 10 uA at gm/ID 10 (nmos tt L=2: 0.69 uA/um)
xda2 ea vd3 tail vss sg13_hv_nmos w=16u l=2u ng=2         ; as xda1
xdl1 mirror mirror vdd vdd sg13_hv_pmos w=16u l=2u ng=2   ; 10 uA at gm/ID 6 (pmos tt L=2: 0.70 uA/um)
xdl2 ea mirror vdd vdd sg13_hv_pmos w=16u l=2u ng=2       ; as xdl1
xdt tail vbn vss vss sg13_hv_nmos w=8u l=2u ng=2          ; 20 uA, twice the reference, slews C4 at 8 V/us

* WIRE LOADS
xwg4 g4 vss cparasitic c=1f                               ; T4 gate line, shielded by vdd metal
xwamp amp vss cparasitic c=3f
xwvcl vcl vss cparasitic c=2f
xwea ea vss cparasitic c=2f
.ends sc_miller
