* sc_biasgen
.subckt sc_biasgen iref vbp vcp vcl vcn vdd vss vd3
* REFERENCE
xn0 n0 iref vss vss sg13_hv_nmos w=4u l=2u ng=1           ; 10 uA at gm/ID 6 (nmos tt L=2 table)
xn0c iref vbc n0 vss sg13_hv_nmos w=4u l=2u ng=1           ; cascode on vbc, so the reference runs at the sinks' VDS

* CASCODED SINKS
* The cascodes sit on their own line vbc, so the charge they couple from the rippling lines stays off iref and vcn.
xn1 sink1 iref vss vss sg13_hv_nmos w=10u l=2u ng=2        ; 25 uA into the vbp diode
xn1c pd vbc sink1 vss sg13_hv_nmos w=10u l=2u ng=2        ; at xn0c's density
xn2 sink2 iref vss vss sg13_hv_nmos w=10u l=2u ng=2        ; 25 uA into the vcp stack
xn2c vcp vbc sink2 vss sg13_hv_nmos w=10u l=2u ng=2       ; as xn1c
xn3 vcl iref vss vss sg13_hv_nmos w=8u l=4u ng=2          ; 10 uA into the vcl stack, plain because vcl sits near 0.5 V at slow, L = 4 um for half the output conductance

* CASCODE LINE
xp6 vbc vbp vdd vdd sg13_hv_pmos w=0.8u l=2u ng=1         ; 2.5 uA from vbp
xnb2 vbc vbc nb vss sg13_hv_nmos w=20u l=2u ng=2         ; two diodes near weak inversion, vbc about 0.5 V above iref
xnb1 nb nb vss vss sg13_hv_nmos w=20u l=2u ng=2           ; as xnb2

* VBP LINE
* The diode senses its drain pd and a follower drives the gate line, so vbp is held to vdd by the loop gain.
xpb pd vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=1            ; half of the I0 device, same density
xpf vss pd vbp vbp sg13_hv_pmos w=20u l=1u ng=2           ; follower in its own n-well, 1.2 uA near weak inversion for pd headroom
xpu vbp vbp vdd vdd sg13_hv_pmos w=0.4u l=2u ng=1         ; follower current, a twentieth of the diode
xcpd pd vdd cap_cmim w=26u l=26u                          ; 1 pF on vdd, dominant pole of the line loop
* pd follows vdd, so its ground load (the sink cascode's drain and the follower's gate overlap) draws a
* current that the diode must supply. xcx feeds the same current into the cascode's source from vdd.
xcx sink1 vdd cap_cmim w=3.1u l=3.1u                      ; 14.4 fF, set by a sweep of the I0 block run over the corners

* VCP STACK
xpc1 midp vcp vdd vdd sg13_hv_pmos w=2u l=2u ng=1         ; triode, sets the I0 device's VSD near 0.7 V
xpc2 vcp vcp midp vdd sg13_hv_pmos w=8u l=1u ng=2         ; at the I0 cascode's density

* VCL STACK
xpl1 midl vcl vdd vdd sg13_hv_pmos w=0.6u l=2.7u ng=1     ; triode, sets T4's VSD near 1.0 V at 105 uA, out of triode at slow
xpl2 vcl vcl midl vdd sg13_hv_pmos w=3.2u l=1u ng=1       ; at T4's cascode density at 105 uA

* VCN STACK
xp5 vcn vbp vdd vdd sg13_hv_pmos w=1.6u l=2u ng=1         ; 5 uA from vbp
xnc2 vcn vcn midn vss sg13_hv_nmos w=6u l=2u ng=1         ; at the storage cascode's density
xnc1 midn vcn vss vss sg13_hv_nmos w=0.5u l=3.5u ng=1     ; triode, sets T1's VDS near 0.6 V

* START-UP
* vbc is fed from vbp, and vbp needs the cascoded sinks. With vbc low, the reference cascode is off and the
* iref pin rises, so xsu lifts vbc from vdd. It is cut off once vbc sits above iref.
xsu vdd iref vbc vss sg13_hv_nmos w=0.5u l=2u ng=1        ; small, so its overlap to vdd couples little into iref

* D3 LEVEL
* vd3 is vcn filtered, so that the D3 amplifiers' gate kicks stay off the cascode line.
xrd3 vcn vd3 vss rhigh w=0.5u l=15u                       ; 44 kOhm
xcd3 vd3 vss cap_cmim w=11.5u l=11.5u                     ; 0.2 pF, 9 ns

* WIRE LOADS
xwvbp vbp vss cparasitic c=3f
xwpd pd vss cparasitic c=1f                               ; local node, kept short
xwvcp vcp vss cparasitic c=3f
xwvcl vcl vss cparasitic c=3f
xwvcn vcn vss cparasitic c=3f
xwvd3 vd3 vss cparasitic c=3f
xwiref iref vss cparasitic c=3f
xwvbc vbc vss cparasitic c=3f
.ends sc_biasgen
