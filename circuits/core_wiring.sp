.subckt core_wiring b1 c1 nt1 b2 c2 b3 c3 gnd
* stands for the core's own wires until the core is drawn and extracted
* estimated route lengths of 40 to 70 um at about 0.15 ff per um, longest at the q3 collector
cb1 b1 gnd 6f
cc1 c1 gnd 8f
cnt1 nt1 gnd 4f
cb2 b2 gnd 6f
cc2 c2 gnd 8f
cb3 b3 gnd 6f
cc3 c3 gnd 10f
.ends
