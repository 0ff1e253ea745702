.subckt harness vcc iref t1b0 t1b1 t1b2 t2b0 t2b1 t2b2 t3b0 t3b1 t3b2 code1=3 code2=3 code3=3

* supply feed
vsupply supply 0 {vdd}
rfeed supply feed 0.5
lfeed feed vcc 0.5n

* reference current
iref 0 iref 10u
rirefpar iref 0 1meg

* trim pins at cmos levels through 1 kohm
vt1b0 s1b0 0 {vdd*(floor(code1/1)-2*floor(code1/2))}
rt1b0 s1b0 t1b0 1k
vt1b1 s1b1 0 {vdd*(floor(code1/2)-2*floor(code1/4))}
rt1b1 s1b1 t1b1 1k
vt1b2 s1b2 0 {vdd*(floor(code1/4)-2*floor(code1/8))}
rt1b2 s1b2 t1b2 1k
vt2b0 s2b0 0 {vdd*(floor(code2/1)-2*floor(code2/2))}
rt2b0 s2b0 t2b0 1k
vt2b1 s2b1 0 {vdd*(floor(code2/2)-2*floor(code2/4))}
rt2b1 s2b1 t2b1 1k
vt2b2 s2b2 0 {vdd*(floor(code2/4)-2*floor(code2/8))}
rt2b2 s2b2 t2b2 1k
vt3b0 s3b0 0 {vdd*(floor(code3/1)-2*floor(code3/2))}
rt3b0 s3b0 t3b0 1k
vt3b1 s3b1 0 {vdd*(floor(code3/2)-2*floor(code3/4))}
rt3b1 s3b1 t3b1 1k
vt3b2 s3b2 0 {vdd*(floor(code3/4)-2*floor(code3/8))}
rt3b2 s3b2 t3b2 1k
.ends
