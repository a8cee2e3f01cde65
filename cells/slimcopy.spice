* slimcopy
.subckt slimcopy vdd vss iin iout iref phi1 phi2
* BIAS
xbias iref vbp vcp vcl vcn vb6 vdd vss sc_biasgen

* MASTER, TRACKS IN PHI1
xsrcm iin vbp vcp vdd sc_pbias
xcellm iin gatem ampm phi1d vss vdd vbp sc_memcell
xampm gatem ampm phi1 phi1d vb6 vbp vcp vcn vcl vdd vss sc_miller

* SLAVE, TRACKS IN PHI2
xsrcs bus2 vbp vcp vdd sc_pbias
xcells bus2 gates amps phi2d vss vdd vbp sc_memcell
xamps gates amps phi2 phi2d vb6 vbp vcp vcn vcl vdd vss sc_miller

* TRANSFER AND OUTPUT SWITCHES
xmt iin phi2d bus2 vss sg13_hv_nmos w=4u l=0.45u ng=2      ; under 1 kOhm with the channel near 1.2 V
xmo bus2 phi1d iout vss sg13_hv_nmos w=4u l=0.45u ng=2      ; under 1 kOhm with the pin near the bus voltage

* GATE DELAY
* T5 takes the raw phase and the other switches follow about 1 ns later, so T4 holds before its cell does.
xrd1 phi1 phi1d vss rhigh w=0.5u l=15u                     ; 44 kOhm into about 20 fF of gates and wire
xrd2 phi2 phi2d vss rhigh w=0.5u l=15u                     ; as xrd1

* WIRE LOADS
xwiin iin vss cparasitic c=10f
xwbus2 bus2 vss cparasitic c=10f
xwiout iout vss cparasitic c=5f
xwphi1d phi1d vss cparasitic c=3f
xwphi2d phi2d vss cparasitic c=3f
.ends slimcopy
