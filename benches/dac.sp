trim dac output current at codes 0, 3 and 7

* supply
vsupply supply 0 {vdd}
rsupply supply supply_l 0.5
lsupply supply_l vcc 0.5n

* code 0
iref0 0 ref0 10u
rref0 ref0 0 1meg
xref0 ref0 nbias0 vcc 0 bias_ref
vb00 bit00 0 0
vb01 bit01 0 0
vb02 bit02 0 0
rb00 bit00 b00 1k
rb01 bit01 b01 1k
rb02 bit02 b02 1k
xdac0 nbias0 b00 b01 b02 out0 vcc 0 trim_dac
vout0 out0 hbt0 0
xq0 hbt0 base0 0 0 npn13G2 Nx=1
xrb0 hbt0 base0 0 rppd w=0.5u l=19.4u b=0
xc0 hbt0 0 cap_cmim w=25.8u l=25.8u

* code 3
iref3 0 ref3 10u
rref3 ref3 0 1meg
xref3 ref3 nbias3 vcc 0 bias_ref
vb30 bit30 0 {vdd}
vb31 bit31 0 {vdd}
vb32 bit32 0 0
rb30 bit30 b30 1k
rb31 bit31 b31 1k
rb32 bit32 b32 1k
xdac3 nbias3 b30 b31 b32 out3 vcc 0 trim_dac
vout3 out3 hbt3 0
xq3 hbt3 base3 0 0 npn13G2 Nx=1
xrb3 hbt3 base3 0 rppd w=0.5u l=19.4u b=0
xc3 hbt3 0 cap_cmim w=25.8u l=25.8u

* code 7
iref7 0 ref7 10u
rref7 ref7 0 1meg
xref7 ref7 nbias7 vcc 0 bias_ref
vb70 bit70 0 {vdd}
vb71 bit71 0 {vdd}
vb72 bit72 0 {vdd}
rb70 bit70 b70 1k
rb71 bit71 b71 1k
rb72 bit72 b72 1k
xdac7 nbias7 b70 b71 b72 out7 vcc 0 trim_dac
vout7 out7 hbt7 0
xq7 hbt7 base7 0 0 npn13G2 Nx=1
xrb7 hbt7 base7 0 rppd w=0.5u l=19.4u b=0
xc7 hbt7 0 cap_cmim w=25.8u l=25.8u

.control
tran 10n 4u
let last = length(time) - 1
let idac0_ma = i(vout0)[last]*1e3
let idac3_ma = i(vout3)[last]*1e3
let idac7_ma = i(vout7)[last]*1e3
let vref_v = v(ref3)[last]
let span_low_pct = 100*idac0_ma/idac3_ma
let span_high_pct = 100*idac7_ma/idac3_ma
print idac0_ma idac3_ma idac7_ma vref_v span_low_pct span_high_pct
.endc
.end
