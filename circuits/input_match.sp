.subckt input_match rfin in1 b1 e1 gnd leads=1
* leads from the floorplan, sizes in um; leads=0 leaves the coils alone for the coil bench
xpad_a rfin pad gnd tm2_line l1=6.75 l2=41 l3=11.5 width=3 scale={leads} $ rfin (6.00, 3.25) to pad (-35.00, -15.00)
xlp pad gnd gnd coil outer=80 turns=3 width=2 $ 1.33 nh shunt l at the pad, also the dc path of rfin; the largest that resonates above 60 ghz
xin1_a in1 s1 gnd tm2_line l1=6.75 l2=1.36 l3=11.5 width=3 scale={leads} $ in1 (50.84, 3.25) to in1 (52.20, -15.00)
xlb s1 s2 gnd coil outer=41.89 turns=2 width=4 $ 0.20 nh series l into the q1 base
xin1_b b1 s2 gnd tm2_line l1=5 l2=29.55 l3=11.5 width=3 scale={leads} $ b1 (87.75, 1.50) to in1 (58.20, -15.00)

* q1 emitter return
lret e1 ret 15p $ estimated strap, via stack and ground plane
rret ret gnd 0.3
.ends
