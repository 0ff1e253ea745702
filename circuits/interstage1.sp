.subckt interstage1 c1 x1 b2 e2 vr1 gnd leads=1
* leads from the floorplan, sizes in um; leads=0 leaves the coils alone for the coil bench
xchoke1_a c1 s1 gnd tm2_line l1=10 l2=25.5 l3=6.5 width=3 scale={leads} $ c1 (108.25, 1.50) to choke1 (133.75, -15.00)
xlc s1 s2 gnd coil outer=27.89 turns=1 width=4 $ 0.048 nh stage 1 choke, 0.11 nh with its leads
xchoke1_b vr1 s2 gnd tm2_line l1=11.75 l2=25.5 l3=6.5 width=3 scale={leads} $ vr1 (165.25, 3.25) to choke1 (139.75, -15.00)
xbase2_a x1 s3 gnd tm2_line l1=4.75 l2=83.005 l3=11.5 width=3 scale={leads} $ x1 (115.62, 1.25) to base2 (198.62, -15.00)
xlb s3 s4 gnd coil outer=14 turns=1 width=4 $ 0.014 nh series l into the q2 base, the leads carry the rest
xbase2_b b2 s4 gnd tm2_line l1=5 l2=82.125 l3=11.5 width=3 scale={leads} $ b2 (286.75, 1.50) to base2 (204.62, -15.00)

* the x1 lead crosses over the choke return's underpass on topmetal1, 3 by 3 um
ccross x1 vr1 {leads*(9*12.965e-18+6*(44.735e-18+33.071e-18))}

* q2 emitter return
lret e2 ret 15p $ estimated strap, via stack and ground plane
rret ret gnd 0.3
.ends
