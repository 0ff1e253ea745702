.subckt output_match c3 vr3 gnd
xlc c3 vr3 gnd coil outer=75.5 turns=1 width=6 $ 0.17 nh stage 3 choke and shunt l of the output section
.ends
