.subckt neutral_coil b1 nt1 gnd
xln b1 nt1 gnd coil l=2.61n $ resonates the 10 ff cbc of q1 near 30 ghz, in series with xrn and xcn in the core
.ends
