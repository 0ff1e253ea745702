.subckt interstage1 c1 x1 b2 e2 vr1 gnd
xlc c1 vr1 gnd coil outer=53.7 turns=1 width=6 $ 0.10 nh stage 1 choke
xlb x1 b2 gnd coil outer=34 turns=1 width=6 $ 0.05 nh series l into the q2 base

* q2 emitter return
lret e2 ret 15p $ estimated via stack and strap to the ground plane
rret ret gnd 0.3
.ends
