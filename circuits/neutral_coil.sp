.subckt neutral_coil b1 nt1 gnd lscale=1
xln b1 nt1 gnd coil outer=82 turns=3 width=3 lscale={lscale} $ 1.2 nh, in series with xrn and xcn in the core
* mag at 34 ghz still rises with l here and k stays above 1.2, so the largest coil of three turns
* whose self-resonance stays above 60 ghz is used
.ends
