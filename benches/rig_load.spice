* rig_load
* The next slimcopy loads the output pin, on its own supply, with a dummy diode after it.
vddn vddn 0 {vdd}
irefn vddn irefn 10u
rclk1n clk1 phi1n 200
rclk2n clk2 phi2n 200
viout iout nextin 0
xnext vddn 0 nextin nextout irefn phi1n phi2n slimcopy
idumout vddn nextout 50u
xdumout1 dumout1 nextout 0 0 sg13_hv_nmos w=8u l=2u ng=2       ; diode at I0 after the next stage, as in the source rig
xdumout2 nextout vcasc dumout1 0 sg13_hv_nmos w=60u l=2u ng=4
