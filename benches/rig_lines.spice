* rig_lines: the stage's loads on the bias lines other than the I0 sources
.subckt line_loads vbp vcp vcl vcn vb6 vdd
* IB SOURCES
xib1 ib1 vbp vdd vdd sg13_hv_pmos w=3.2u l=2u ng=1
xibc1 y1 vcp ib1 vdd sg13_hv_pmos w=2.4u l=1u ng=1
vy1 y1 0 1.0
xib2 ib2 vbp vdd vdd sg13_hv_pmos w=3.2u l=2u ng=1
xibc2 y2 vcp ib2 vdd sg13_hv_pmos w=2.4u l=1u ng=1
vy2 y2 0 1.0

* T4 AND ITS CASCODE
xm41 d41 g4 vdd vdd sg13_hv_pmos w=8u l=1u ng=1
xm4c1 amp1 vcl d41 vdd sg13_hv_pmos w=8u l=0.5u ng=1
xm42 d42 g4 vdd vdd sg13_hv_pmos w=8u l=1u ng=1
xm4c2 amp2 vcl d42 vdd sg13_hv_pmos w=8u l=0.5u ng=1
eg4 vdd g4 vsg4 0 1
vsg4 vsg4 0 1.6
vamp1 amp1 0 1.0
vamp2 amp2 0 1.0

* T3 CASCODES
xm3c1 amp1 vcn t31 0 sg13_hv_nmos w=40u l=1u ng=4
it31 t31 0 75u
xm3c2 amp2 vcn t32 0 sg13_hv_nmos w=40u l=1u ng=4
it32 t32 0 75u

* BOOSTER FEEDS
xmfs1 shift1 vbp vdd vdd sg13_hv_pmos w=1.6u l=2u ng=1
xmbs1 boost1 vbp vdd vdd sg13_hv_pmos w=0.8u l=2u ng=1
xmfs2 shift2 vbp vdd vdd sg13_hv_pmos w=1.6u l=2u ng=1
xmbs2 boost2 vbp vdd vdd sg13_hv_pmos w=0.8u l=2u ng=1
vshift1 shift1 0 1.2
vboost1 boost1 0 1.3
vshift2 shift2 0 1.2
vboost2 boost2 0 1.3

* T6
xm61 ty1 vb6 d31 0 sg13_hv_nmos w=2u l=1u ng=1
xm62 ty2 vb6 d32 0 sg13_hv_nmos w=2u l=1u ng=1
id31 d31 0 10u
id32 d32 0 10u
vty1 ty1 0 2.0
vty2 ty2 0 2.0
.ends line_loads
