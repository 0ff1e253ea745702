.subckt tm2_mutual a1 b1 a2 b2 m=1p
* mutual inductance m between two runs, placed in series with each run in the direction of its current
* a k element can't reach inductors inside the runs' own subcircuits, so a coupled pair of m/0.9 each is
* added here and the runs leave that much out of their own inductance (lshared)
la a1 b1 {m/0.9}
lb a2 b2 {m/0.9}
kab la lb 0.9
.ends
