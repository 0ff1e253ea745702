.subckt interstage2 c2 x2 b3 e3 vr2 gnd leads=1
* leads from the floorplan, sizes in um; leads=0 leaves the coils alone for the coil bench
xchoke2_a c2 s1 gnd tm2_line l1=10 l2=19.9 l3=6.5 width=3 scale={leads} $ c2 (303.25, 1.50) to choke2 (323.15, -15.00)
xlc s1 s2 gnd coil outer=37.2 turns=2 width=5 $ 0.13 nh stage 2 choke
xchoke2_b vr2 s2 gnd tm2_line l1=11.75 l2=4.6 l3=6.5 width=3 scale={leads} $ vr2 (334.75, 3.25) to choke2 (330.15, -15.00)
xbase3_a x2 s3 gnd tm2_line l1=4.75 l2=80.415 l3=11.5 width=3 scale={leads} $ x2 (310.05, 1.25) to base3 (390.46, -15.00)
xlb s3 s4 gnd coil outer=71.82 turns=2 width=4 $ 0.50 nh series l into the q3 base
xbase3_b b3 s4 gnd tm2_line l1=5 l2=63.29 l3=11.5 width=3 scale={leads} $ b3 (459.75, 1.50) to base3 (396.46, -15.00)

* the x2 lead crosses over the choke return's underpass on topmetal1, 3 by 3 um
ccross x2 vr2 {leads*(9*12.965e-18+6*(44.735e-18+33.071e-18))}

* q3 emitter return
lret e3 ret 15p $ estimated strap, via stack and ground plane
rret ret gnd 0.3
.ends
