* rig_direct
* The bench signal enters node src, which is steered straight into the input pin in phi1 and
* into a dummy diode in phi2, so no slimcopy sits ahead of the stage. Currents are read at viin
* and viout.
.param tclk=500n tedge=1n tgap=4n
.param twidth={tclk/2-tgap-2*tedge}

* SUPPLIES AND REFERENCES
vdds vdds 0 {vdd}
iref vdd iref 10u

* CLOCKS, 1 NS EDGES, 4 NS GAPS, 200 OHM SOURCES
* Both phases are held high until tclock/2, so that every memory is a diode at t = 0.
vclk1 clk1 start1 pulse(0 {vdd} {tclock} {tedge} {tedge} {twidth} {tclk})
vclk2 clk2 start2 pulse(0 {vdd} {tclock+tclk/2} {tedge} {tedge} {twidth} {tclk})
vstart1 start1 0 pwl(0 {vdd} {tclock/2} {vdd} {tclock/2+tedge} 0)
vstart2 start2 0 pwl(0 {vdd} {tclock/2} {vdd} {tclock/2+tedge} 0)
rclk1s clk1 phi1s 200
rclk2s clk2 phi2s 200
rclk1 clk1 phi1 200
rclk2 clk2 phi2 200

* STEERING PHASES
* The steering switches take phases delayed as the stage delays its own switches, through the
* same resistor into the same gates and wire, so the input stops where the output switch of a
* previous stage would stop it. On the raw phase it would stop about 1 ns before the master's
* track switch opens.
xrds1 phi1s phi1sd 0 rhigh w=0.5u l=15u
xrds2 phi2s phi2sd 0 rhigh w=0.5u l=15u
xgate1 vcasc phi1sd vcasc 0 sg13_hv_nmos w=1u l=0.45u ng=1    ; stands for the master's track switch on phi1d
xgate2 vcasc phi2sd vcasc 0 sg13_hv_nmos w=1u l=0.45u ng=1    ; stands for the slave's track switch on phi2d
xwphi1sd phi1sd 0 cparasitic c=3f
xwphi2sd phi2sd 0 cparasitic c=3f

* SOURCE, 20 MOHM AND 0.2 PF, STEERED BY KIT SWITCHES
rsrc src 0 20meg
csrc src 0 0.2p
xsteer1 src phi1sd steered 0 sg13_hv_nmos w=4u l=0.45u ng=2    ; as the stage's output switch
xsteer2 src phi2sd dumin 0 sg13_hv_nmos w=4u l=0.45u ng=2      ; as the stage's transfer switch, so src sees one load in both phases
idumin vdds dumin 50u
xdumin1 dumin1 dumin 0 0 sg13_hv_nmos w=8u l=2u ng=2            ; copy of the storage transistor, a diode at I0
xdumin2 dumin vcasc dumin1 0 sg13_hv_nmos w=60u l=2u ng=4       ; copy of the storage cascode
vcasc vcasc 0 1.45                                             ; fixed cascode bias a little below the stage's vcn (1.49 V at tt)
xwsteered steered 0 cparasitic c=5f                            ; as the output pin of a previous stage
viin steered iin 0
