.subckt interstage2 c2 x2 b3 e3 vcc gnd
xlc c2 vcc gnd coil l=0.595n $ collector choke, sets the low-band peak
xlb x2 b3 gnd coil l=0.193n
lret e3 ret 15p $ estimated via stack and strap to the ground plane
rret ret gnd 0.3
.ends
