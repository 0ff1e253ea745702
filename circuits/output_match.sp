.subckt output_match c3 vr3 gnd
xlc c3 vr3 gnd coil l=0.228n $ stage 3 choke and shunt l of the output section
.ends
