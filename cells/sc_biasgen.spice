* sc_biasgen
.subckt sc_biasgen iref vbp vcp vcl vcn vb6 vdd vss
* REFERENCE DIODE
xn0 iref iref vss vss sg13_hv_nmos w=4u l=2u ng=1         ; 10 uA at gm/ID 6 (nmos tt L=2 table)
* SINKS
xn1 vbp iref vss vss sg13_hv_nmos w=10u l=2u ng=2         ; 25 uA into the vbp diode
xn2 vcp iref vss vss sg13_hv_nmos w=10u l=2u ng=2         ; 25 uA into the vcp stack
xn3 vcl iref vss vss sg13_hv_nmos w=2u l=2u ng=1          ; 5 uA into the vcl stack
* VBP DIODE
xpb vbp vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=1           ; half of the I0 device, same density
* VCP STACK
xpc1 midp vcp vdd vdd sg13_hv_pmos w=2u l=2u ng=1         ; triode, sets the I0 device's VSD near 0.7 V
xpc2 vcp vcp midp vdd sg13_hv_pmos w=20u l=1u ng=2       ; at the I0 cascode's density
* VCL STACK
xpl1 midl vcl vdd vdd sg13_hv_pmos w=0.4u l=3.5u ng=1       ; triode, keeps T4 0.2 V out of triode at 97 uA, slow and cold
xpl2 vcl vcl midl vdd sg13_hv_pmos w=0.4u l=0.5u ng=1     ; at T4's cascode density at 97 uA
* VCN STACK
xp5 vcn vbp vdd vdd sg13_hv_pmos w=1.6u l=2u ng=1         ; 5 uA from vbp
xnc2 vcn vcn midn vss sg13_hv_nmos w=6u l=2u ng=1         ; at the storage cascode's density
xnc1 midn vcn vss vss sg13_hv_nmos w=0.5u l=3.5u ng=1       ; triode, sets the VDS of T3 near 0.6 V
* VB6 STACK
* T6's gate line: a diode at T6's density above a diode that sets D3 near 0.9 V in track.
xp6 vb6 vbp vdd vdd sg13_hv_pmos w=1.6u l=2u ng=1         ; 5 uA from vbp
xn6t vb6 vb6 d3ref vss sg13_hv_nmos w=2u l=1u ng=1        ; at T6's density, same body as T6
xn6b d3ref d3ref vss vss sg13_hv_nmos w=2u l=2u ng=1      ; sets D3 in track
xc6 vb6 vss cap_cmim w=18u l=18u                          ; 0.49 pF, holds vb6 to ground against its pMOS feed
* WIRE LOADS
xwvbp vbp vss cparasitic c=3f
xwvcp vcp vss cparasitic c=3f
xwvcl vcl vss cparasitic c=3f
xwvcn vcn vss cparasitic c=3f
xwvb6 vb6 vss cparasitic c=3f
.ends sc_biasgen
