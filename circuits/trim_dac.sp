.subckt trim_dac nbias b0 b1 b2 out vcc gnd wout=1050u

* bit inverters
xip0 nb0 b0 vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ static drive, minimum size
xin0 nb0 b0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xip1 nb1 b1 vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xin1 nb1 b1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xip2 nb2 b2 vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xin2 nb2 b2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* fixed part, seven units
xf1 sum nbias gnd gnd sg13_lv_nmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ half the reference diode, 4x4 um for matching
xf2 sum nbias gnd gnd sg13_lv_nmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xf3 sum nbias gnd gnd sg13_lv_nmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xf4 sum nbias gnd gnd sg13_lv_nmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xf5 sum nbias gnd gnd sg13_lv_nmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xf6 sum nbias gnd gnd sg13_lv_nmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xf7 sum nbias gnd gnd sg13_lv_nmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* bit 0, 1 unit
xu01 tail0 nbias gnd gnd sg13_lv_nmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xso0 sum b0 tail0 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ 1 um per unit keeps the on drop equal across bits
xsv0 vcc nb0 tail0 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* bit 1, 2 units
xu11 tail1 nbias gnd gnd sg13_lv_nmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xu12 tail1 nbias gnd gnd sg13_lv_nmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xso1 sum b1 tail1 gnd sg13_lv_nmos w=2u l=0.13u ng=2 as=0.58p ad=0.58p ps=5.16u pd=5.16u
xsv1 vcc nb1 tail1 gnd sg13_lv_nmos w=2u l=0.13u ng=2 as=0.58p ad=0.58p ps=5.16u pd=5.16u

* bit 2, 4 units
xu21 tail2 nbias gnd gnd sg13_lv_nmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xu22 tail2 nbias gnd gnd sg13_lv_nmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xu23 tail2 nbias gnd gnd sg13_lv_nmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xu24 tail2 nbias gnd gnd sg13_lv_nmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xso2 sum b2 tail2 gnd sg13_lv_nmos w=4u l=0.13u ng=4 as=1.16p ad=1.16p ps=10.32u pd=10.32u
xsv2 vcc nb2 tail2 gnd sg13_lv_nmos w=4u l=0.13u ng=4 as=1.16p ad=1.16p ps=10.32u pd=10.32u

* output mirror, wout in 10 um fingers against the nine of the diode sets the code 3 current
xpd sum sum vcc vcc sg13_lv_pmos w=90u l=0.35u ng=9 as=26.1p ad=26.1p ps=185.22u pd=185.22u $ nine fingers, a multiple of three, keep every stage's ratio exact
xpo out sum vcc vcc sg13_lv_pmos w={wout} l=0.35u ng={wout/10u} as={wout*0.29u} ad={wout*0.29u} ps={2*(wout+wout/10u*0.29u)} pd={2*(wout+wout/10u*0.29u)} $ 0.35 um for 0.108 v of vdsat at ss_cold in 10 um fingers (the model's widest), as many as the extracted transients allow
.ends
