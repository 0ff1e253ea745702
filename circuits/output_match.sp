.subckt output_match c3 vcc gnd
xlc c3 vcc gnd coil l=0.228n $ stage 3 choke and shunt l of the output section
.ends
