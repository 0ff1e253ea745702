.subckt output_match c3 vr3 rfout gnd leads=1
* leads from the floorplan, sizes in um; leads=0 leaves the coil alone for the coil bench
xchoke3_a c3 s1 gnd tm2_line l1=10 l2=26.25 l3=6.5 width=3 scale={leads} $ c3 (476.25, 1.50) to choke3 (502.50, -15.00)
xlc s1 s2 gnd coil outer=48.23 turns=2 width=5 $ 0.22 nh stage 3 choke and shunt l of the output section
xchoke3_b vr3 s2 gnd tm2_line l1=11.75 l2=4.25 l3=6.5 width=3 scale={leads} $ vr3 (513.75, 3.25) to choke3 (509.50, -15.00)

* the way out from rfout crosses over the choke return's underpass on topmetal1, 3 by 3 um
ccross rfout vr3 {leads*(9*12.965e-18+6*(44.735e-18+33.071e-18))}
.ends
