.subckt stage_bias nbias b0 b1 b2 base vcc gnd wout=1050u feed=1.69u reference=13.5u

* trim dac into the reference node
xdac nbias b0 b1 b2 ref vcc gnd trim_dac wout={wout}

* reference, diode-connected through its base resistor
xqr ref bref gnd gnd npn13G2 Nx=1 $ one emitter at the rf device's density
xrr ref bref gnd rppd w=0.5u l={reference} b=0 $ nx times the feed, so base-current drops cancel
xcf ref gnd cap_cmim w=36.46u l=36.46u $ 2 pf bias filter, corner near 2 ghz with the reference's 1/gm

* rf base feed
xrb ref base gnd rppd w=0.5u l={feed} b=0 $ its reference resistor is nx times as long
.ends

* each stage's sizes, used by the core and the dac bench alike
.subckt stage1_bias nbias b0 b1 b2 base vcc gnd
xbias nbias b0 b1 b2 base vcc gnd stage_bias wout=690u feed=5.63u reference=58.78u $ 0.4 ma into the 1:10 mirror, a 3 kohm feed for 0.1 db of noise against the 50 ohm source
.ends

.subckt stage2_bias nbias b0 b1 b2 base vcc gnd
xbias nbias b0 b1 b2 base vcc gnd stage_bias wout=1050u feed=1.69u reference=13.5u $ 10 % over the default as far as the dc power at ff_cold allows, a 1 kohm feed for the dac's headroom
.ends

.subckt stage3_bias nbias b0 b1 b2 base vcc gnd
xbias nbias b0 b1 b2 base vcc gnd stage_bias wout=1470u feed=1.3u reference=9.19u $ 0.85 ma into the 1:6 mirror, an 800 ohm feed for the dac's headroom at ss_cold
.ends
