* sc_memcell
.subckt sc_memcell bus gate amp vcn phi vss
* STORAGE STACK
xm1 drain1 gate vss vss sg13_hv_nmos w=8u l=2u ng=2      ; T1, gm/ID 4 at 50 uA (nmos tt L=2 VDS=0.6: 6.5 uA/um), raises VBR for the cascode
xmc bus vcn drain1 vss sg13_hv_nmos w=60u l=2u ng=4      ; cascode at gm/ID 9, L=2 for gm/gds near 100 (hv nMOS is poor at short L)
* TRACK SWITCH
xms bus phi gate vss sg13_hv_nmos w=1u l=0.45u ng=1      ; under 4 kOhm at 3.0 V slow with the gate near 1.1 V
* MILLER CAPACITOR
xcm amp gate cap_cmim w=11.5u l=11.5u                    ; CM 0.2 pF, bottom plate on the ground-referenced gate
.ends sc_memcell
