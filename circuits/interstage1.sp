.subckt interstage1 c1 x1 b2 e2 vr1 gnd
xlc c1 vr1 gnd coil l=0.24n $ stage 1 choke
xlb x1 b2 gnd coil l=0.08n $ smallest coil kept, the q2 base needs almost no series l

* q2 emitter return
lret e2 ret 15p $ estimated via stack and strap to the ground plane
rret ret gnd 0.3
.ends
