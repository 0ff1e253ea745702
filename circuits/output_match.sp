.subckt output_match c3 vcc gnd
xlc c3 vcc gnd coil l=0.597n $ shunt l of the output high-pass section
.ends
