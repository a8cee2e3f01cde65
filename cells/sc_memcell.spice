* sc_memcell
.subckt sc_memcell bus gate amp phi vss vdd vbp
* STORAGE STACK
xm1 drain1 gate vss vss sg13_hv_nmos w=8u l=2u ng=2      ; T1, gm/ID 4 at 50 uA (nmos tt L=2 VDS=0.6: 6.5 uA/um), raises VBR for the cascode
xmc bus boost drain1 vss sg13_hv_nmos w=30u l=1u ng=2    ; cascode at the first cut's W/L (VDSsat 0.20 to 0.26 V at 70 uA), half its gate for the booster to drive

* BOOSTER
* The level shift sits in its own n-well tied to its source. In a well on vdd its body effect would
* raise VSG by about 0.6 V and pull T1's drain to ground.
xmf vss drain1 shift shift sg13_hv_pmos w=10u l=1u ng=1  ; level shift at 5 uA, gm/ID near 10 (pmos tt L=1 table)
xmfs shift vbp vdd vdd sg13_hv_pmos w=1.6u l=2u ng=1     ; a tenth of the I0 device, 5 uA
xmb boost shift vss vss sg13_hv_nmos w=0.5u l=5u ng=1    ; long, so that VGS here less VSG of xmf puts T1's drain 0.08 to 0.14 V above its VDSsat at 70 uA
xmbs boost vbp vdd vdd sg13_hv_pmos w=0.8u l=2u ng=1     ; a twentieth of the I0 device, 2.5 uA

* TRACK SWITCH
xms bus phi gate vss sg13_hv_nmos w=1u l=0.45u ng=1      ; under 4 kOhm at 3.0 V slow with the gate near 1.1 V

* MILLER CAPACITOR
xcm amp gate cap_cmim w=11.5u l=11.5u                    ; CM 0.2 pF, bottom plate on the ground-referenced gate
.ends sc_memcell
