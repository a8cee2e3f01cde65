* sc_biasgen
.subckt sc_biasgen iref vbp vcp vcl vcn vb6 vdd vss
* REFERENCE SPLIT
* The reference current enters at the common source of seven equal pMOS in their own n-well, gated from the
* sink line. It divides by their count and never meets vdd, so vcn and vbc stay quiet against ground.
xps1 vgn vgn iref iref sg13_hv_pmos w=1u l=4u ng=1        ; 1.43 uA each, long and narrow so iref sits above vcn by VDSsat
xps2 vgn vgn iref iref sg13_hv_pmos w=1u l=4u ng=1        ; as xps1, both into the reference
xps3 vcn vgn iref iref sg13_hv_pmos w=1u l=4u ng=1        ; as xps1, both into the vcn stack
xps4 vcn vgn iref iref sg13_hv_pmos w=1u l=4u ng=1        ; as xps1
xps5 vbc vgn iref iref sg13_hv_pmos w=1u l=4u ng=1        ; as xps1, into the vbc stack
xps6 shift vgn iref iref sg13_hv_pmos w=1u l=4u ng=1      ; as xps1, the booster's level shift
xps7 boost vgn iref iref sg13_hv_pmos w=1u l=4u ng=1      ; as xps1, the booster's load

* REFERENCE
xn0 n0 vgn vss vss sg13_hv_nmos w=4.1u l=8u ng=1          ; 2.9 uA at 0.69 uA/um, L = 8 um for the sinks' output resistance
xn0c vgn vbc n0 vss sg13_hv_nmos w=5u l=1u ng=1           ; at the sink cascodes' density, so the reference runs at the sinks' VDS

* CASCODE LINE
xnb2 vbc vbc nb vss sg13_hv_nmos w=2.48u l=1u ng=1        ; at the sink cascodes' density
xnb1 nb vbc vss vss sg13_hv_nmos w=0.5u l=6u ng=1         ; triode, sets the sinks' VDS near VDSsat + 0.1 V at slow

* VCN STACK
* vcn is left without a decoupling capacitor. One holds the T3 cascodes' gate kicks for tens of ns, into
* the samples held while the other cell tracks.
xnc2 vcn vcn midn vss sg13_hv_nmos w=2.9u l=2u ng=1       ; at the storage cascode's density
xnc1 midn vcn vss vss sg13_hv_nmos w=0.5u l=6u ng=1       ; triode, sets the VDS of T3 near 0.6 V

* CASCODED SINKS
* Each sink's drain follows vdd, so each is cascoded away from the sink line. The capacitor beside each
* cascode feeds from vdd the current that the sink's drain and its line draw to ground.
xn1 s1 vgn vss vss sg13_hv_nmos w=18u l=8u ng=2           ; with xn1b 25 uA into the vbp sense node
xn1b s1 vgn vss vss sg13_hv_nmos w=18u l=8u ng=2          ; as xn1
xn1c pd boost s1 vss sg13_hv_nmos w=6u l=0.5u ng=2        ; short, the booster gives the gain; two fingers on one drain stripe keep pd small and 0.1 V above VDSsat at the ripple trough
xcx1 s1 vdd cap_cmim w=2.5u l=2.5u                        ; 9.4 fF, set by the I0 block run over the corners (source_ripple)
xn2 s2 vgn vss vss sg13_hv_nmos w=14.4u l=8u ng=2         ; 10 uA into the vcp stack
xn2c vcp vbc s2 vss sg13_hv_nmos w=17.6u l=1u ng=2        ; 0.57 uA/um, low VDSsat so that it keeps 0.1 V under vcp at 3.0 V and 85 C
xcx2 s2 vdd cap_cmim w=3.3u l=3.3u                        ; 16 fF, sized on the stage so that vdd - vcp moves least at 1 MHz
xn3 s3 vgn vss vss sg13_hv_nmos w=7.2u l=8u ng=1          ; 5 uA into the vcl stack
xn3c vcl vbc s3 vss sg13_hv_nmos w=8.8u l=1u ng=2         ; as xn2c, under vcl
xcx3 s3 vdd cap_cmim w=3.4u l=3.4u                        ; 17 fF, as xcx2 for vcl, which also carries the overlap of T4's cascodes to D3

* SINK BOOSTER
* The vbp sink's cascode is regulated, since its drain follows vdd with only 0.7 V of room at slow. The level
* shift sits in its own n-well tied to its source, as in the storage cell's booster.
xbls vss s1 shift shift sg13_hv_pmos w=3u l=1u ng=1       ; level shift at 1.4 uA, gm/ID near 10 (pmos tt L=1 table)
xbst boost shift vss vss sg13_hv_nmos w=0.5u l=6.5u ng=1  ; long, so that its VGS less the shift's VSG puts s1 near VDSsat + 0.1 V
xcbst boost vss cap_cmim w=4u l=4u                          ; 24 fF, dominant pole of the booster loop (lines bench)

* VBP LINE
* The diode senses its drain pd and a follower drives the gate line, so vbp is held to vdd by the loop gain.
xpb pb vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=1            ; half of the I0 device, same density
xpbc pd vcp pb vdd sg13_hv_pmos w=6u l=1u ng=1            ; at the I0 cascode's density, so the diode sees the I0 device's VSD
xpf vss pd vbp vbp sg13_hv_pmos w=20u l=1u ng=4           ; follower in its own n-well, 5 uA near weak inversion for pd headroom
xpu vbp vbp vdd vdd sg13_hv_pmos w=1.6u l=2u ng=1         ; follower current, a fifth of the diode
xcpd pd vdd cap_cmim w=20u l=20u                          ; 0.6 pF on vdd, dominant pole of the line loop (lines bench)

* VCP STACK
xpc1 midp vcp vdd vdd sg13_hv_pmos w=0.8u l=1.9u ng=1     ; triode, sets the I0 device's VSD near 0.6 V
xpc2 vcp vcp midp vdd sg13_hv_pmos w=2.4u l=1u ng=1       ; at the I0 cascode's density

* VCL STACK
xpl1 midl vcl vdd vdd sg13_hv_pmos w=0.4u l=2.3u ng=1     ; triode, sets T4's VSD; leaves 0.1 V over VDSsat to xn3c at 3.0 V and 85 C and to T4 at slow
xpl2 vcl vcl midl vdd sg13_hv_pmos w=1.05u l=0.4u ng=1    ; at T4's cascode density at 95 uA

* VB6 STACK
* T6's gate line: a diode at T6's density above a diode that sets D3 near 0.9 V in track.
xp6 vb6 vbp vdd vdd sg13_hv_pmos w=1.6u l=2u ng=1         ; 5 uA from vbp
xn6t vb6 vb6 d3ref vss sg13_hv_nmos w=2u l=1u ng=1        ; at T6's density, same body as T6
xn6b d3ref d3ref vss vss sg13_hv_nmos w=2u l=2u ng=1      ; sets D3 in track
xc6 vb6 vss cap_cmim w=18u l=18u                          ; 0.49 pF, holds vb6 to ground against its pMOS feed
* WIRE LOADS
xwiref iref vss cparasitic c=8f                           ; with the split's own n-well
xwvgn vgn vss cparasitic c=3f
xwvbc vbc vss cparasitic c=3f
xwpd pd vss cparasitic c=1f                               ; local node, kept short
xwvbp vbp vss cparasitic c=3f
xwwell vbp vss cparasitic c=6f                            ; xpf's own n-well to substrate
xwvcp vcp vss cparasitic c=3f
xwvcl vcl vss cparasitic c=3f
xwvcn vcn vss cparasitic c=3f
xwboost boost vss cparasitic c=1f
xwvb6 vb6 vss cparasitic c=3f
.ends sc_biasgen
