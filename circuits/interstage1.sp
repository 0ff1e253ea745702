.subckt interstage1 c1 x1 b2 e2 vcc gnd
xlc c1 vcc gnd coil l=0.135n $ collector choke, sets the high-band peak
xlb x1 b2 gnd coil l=0.123n
lret e2 ret 15p $ estimated via stack and strap to the ground plane
rret ret gnd 0.3
.ends
