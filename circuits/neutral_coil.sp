.subckt neutral_coil b1 nt1 gnd lscale=1
xln b1 nt1 gnd coil outer=103.5 turns=2 width=4 lscale={lscale} $ resonates cbc of q1 in band, in series with xrn and xcn in the core
.ends
