.subckt neutral_coil b1 nt1 gnd
xln b1 nt1 gnd coil l=1.5n $ resonates the cbc of q1 at 34 ghz with the branch r and c in series
.ends
