.subckt input_match rfin in1 b1 e1 gnd
xlp rfin gnd gnd coil l=0.784n $ shunt l of the input high-pass section
xlb in1 b1 gnd coil l=0.347n $ tunes out the base capacitance of q1
lret e1 ret 15p $ estimated via stack and strap to the ground plane
rret ret gnd 0.3
.ends
