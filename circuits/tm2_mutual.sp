.subckt tm2_mutual a1 b1 a2 b2 m=1p
* mutual inductance m between two runs, each placed in series with its run in the direction of its
* current; the same as a k element, which can't reach inductors inside the runs' own subcircuits
vsense1 a1 s1 0
vsense2 a2 s2 0

* m times each run's current, through an inductor of value m
fcopy1 0 n1 vsense1 1
lcopy1 n1 0 {m}
fcopy2 0 n2 vsense2 1
lcopy2 n2 0 {m}

* each run drops m di/dt of the other
edrop1 s1 b1 n2 0 1
edrop2 s2 b2 n1 0 1
.ends
