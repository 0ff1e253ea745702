* The cells of bench sparam
* dunkar_core, extracted by Magic
.subckt dunkar_core rfin rfout
r1 rfin rfout 1k
.ends
