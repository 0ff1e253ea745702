.subckt output_match c3 vr3 gnd
xlc c3 vr3 gnd coil outer=46.61 turns=2 width=5 $ 0.21 nh stage 3 choke and shunt l of the output section
.ends
