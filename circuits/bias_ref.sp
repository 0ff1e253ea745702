.subckt bias_ref iref nbias vcc gnd

* reference diode, two dac units
xd1 iref iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ vgs about 0.42 v at ss_cold
xd2 iref iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* gate line filter
xr iref nbias gnd rppd w=0.5u l=39u b=0 $ 20 kohm, with xc a 13 mhz corner that keeps switching steps and noise off the dac sinks
xc nbias gnd cap_cmim w=20u l=20u $ 0.6 pf, small enough to settle the gate line within a microsecond
.ends
