.subckt stage_bias nbias b0 b1 b2 base vcc gnd wout=1050u feed=1.69u reference=13.5u

* trim dac into the reference node
xdac nbias b0 b1 b2 ref vcc gnd trim_dac wout={wout}

* reference, diode-connected through its base resistor
xqr ref bref gnd gnd npn13G2 Nx=1 $ one emitter at the rf device's density
xrr ref bref gnd rppd w=0.5u l={reference} b=0 $ nx times the feed, so base-current drops cancel
xcf ref gnd cap_cmim w=36.46u l=36.46u $ 2 pf bias filter, corner near 2 ghz with the reference's 1/gm

* rf base feed
xrb ref base gnd rppd w=0.5u l={feed} b=0
.ends
