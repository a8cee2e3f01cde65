* rig_source
* The stage under test sits between a previous and a next slimcopy, each on its own supply. The
* bench signal enters node src, which is steered into the previous stage in phi1 and into a dummy
* diode in phi2, so it never integrates onto its 0.2 pF. Currents are read at viin and viout.
.param tclk=500n tedge=1n tgap=4n
.param twidth={tclk/2-tgap-2*tedge}

* SUPPLIES AND REFERENCES
vddp vddp 0 {vdd}
irefp vddp irefp 10u
iref vdd iref 10u

* CLOCKS, 1 NS EDGES, 4 NS GAPS, 200 OHM SOURCES
* Both phases are held high until tclock/2, so that every memory is a diode at t = 0 and the
* operating point converges without ngspice's transient fallback.
vclk1 clk1 start1 pulse(0 {vdd} {tclock} {tedge} {tedge} {twidth} {tclk})
vclk2 clk2 start2 pulse(0 {vdd} {tclock+tclk/2} {tedge} {tedge} {twidth} {tclk})
vstart1 start1 0 pwl(0 {vdd} {tclock/2} {vdd} {tclock/2+tedge} 0)
vstart2 start2 0 pwl(0 {vdd} {tclock/2} {vdd} {tclock/2+tedge} 0)
rclk1p clk1 phi1p 200
rclk2p clk2 phi2p 200
rclk1 clk1 phi1 200
rclk2 clk2 phi2 200

* SOURCE, 20 MOHM AND 0.2 PF, STEERED BY KIT SWITCHES
rsrc src 0 20meg
csrc src 0 0.2p
xsteer1 src phi1p previn 0 sg13_hv_nmos w=4u l=0.45u ng=2      ; as the stage's transfer switch, under 1 kOhm
xsteer2 src phi2p dumin 0 sg13_hv_nmos w=4u l=0.45u ng=2       ; same, so src sees one load in both phases
idumin vddp dumin 50u
xdumin1 dumin1 dumin 0 0 sg13_hv_nmos w=8u l=2u ng=2            ; copy of the storage transistor, a diode at I0
xdumin2 dumin vcasc dumin1 0 sg13_hv_nmos w=60u l=2u ng=4       ; copy of the storage cascode
vcasc vcasc 0 1.45                                             ; fixed cascode bias a little below the stage's vcn (1.49 V at tt)

* PREVIOUS STAGE
xprev vddp 0 previn prevout irefp phi1p phi2p slimcopy
viin prevout iin 0
