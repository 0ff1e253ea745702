.subckt dunkar_core rfin in1 b1 nt1 c1 e1 x1 b2 c2 e2 x2 b3 c3 e3 rfout vr1 vr2 vr3 vcc gnd iref
+ t1b0 t1b1 t1b2 t2b0 t2b1 t2b2 t3b0 t3b1 t3b2

* input
xcin in1 rfin cap_cmim w=46.05u l=46.05u $ 3.2 pf dc block, about 1.5 ohm in band

* stage 1
xq1 c1 b1 e1 gnd npn13G2 Nx=5 $ 3 ma at 0.6 ma per emitter, near peak ft density
xrb1 ref1 b1 gnd rppd w=0.5u l=5.63u b=0 $ 3 kohm, 0.1 db of noise against the 50 ohm source
xqr1 ref1 bref1 gnd gnd npn13G2 Nx=1 $ one emitter at the density of q1
xrr1 ref1 bref1 gnd rppd w=0.5u l=29.25u b=0 $ five times xrb1, so base-current drops cancel
xcf1 ref1 gnd cap_cmim w=36.46u l=36.46u $ 2 pf bias filter, corner near 2 ghz with the reference's 1/gm
xdac1 nbias t1b0 t1b1 t1b2 ref1 vcc gnd trim_dac

* neutralization and stabilizer
xrn nt1 nn1 gnd rppd w=1u l=1.27u b=0 $ 390 ohm, damps the band below 30 ghz where the coil over-cancels cbc
xcn c1 nn1 cap_cmim w=28.23u l=28.23u $ 1.2 pf dc block, branch resonance near 2.9 ghz
xrst c1 st1 gnd rppd w=2u l=0.67u b=0 $ 120 ohm collector load, wide so the heads stay a small part
xcst st1 gnd cap_cmim w=30.91u l=30.91u $ 1.4 pf, keeps the load resistive from 2 ghz up
xcc1 c1 x1 cap_cmim w=5.49u l=5.49u $ 46 ff series c, with the choke the high-pass section into q2

* stage 2
xq2 c2 b2 e2 gnd npn13G2 Nx=7 $ 4.2 ma at 0.6 ma per emitter
xrb2 ref2 b2 gnd rppd w=0.5u l=5.63u b=0 $ 3 kohm base feed, light against the q2 input
xqr2 ref2 bref2 gnd gnd npn13G2 Nx=1 $ one emitter at the density of q2
xrr2 ref2 bref2 gnd rppd w=0.5u l=41.06u b=0 $ seven times xrb2
xcf2 ref2 gnd cap_cmim w=36.46u l=36.46u $ 2 pf bias filter
xdac2 nbias t2b0 t2b1 t2b2 ref2 vcc gnd trim_dac
xcc2 c2 x2 cap_cmim w=8.06u l=8.06u $ 99 ff series c into q3

* stage 3
xq3 c3 b3 e3 gnd npn13G2 Nx=10 $ 6 ma at 0.6 ma per emitter, sets the output swing
xrb3 ref3 b3 gnd rppd w=0.5u l=5.63u b=0 $ 3 kohm base feed, light against the q3 input
xqr3 ref3 bref3 gnd gnd npn13G2 Nx=1 $ one emitter at the density of q3
xrr3 ref3 bref3 gnd rppd w=0.5u l=58.78u b=0 $ ten times xrb3
xcf3 ref3 gnd cap_cmim w=36.46u l=36.46u $ 2 pf bias filter
xdac3 nbias t3b0 t3b1 t3b2 ref3 vcc gnd trim_dac
xcout c3 rfout cap_cmim w=21.40u l=21.40u $ 690 ff series c of the output section
xrbleed rfout gnd gnd rppd w=0.5u l=1.69u b=0 $ output bleed, loss below the band keeps mu above 1 at 1 ghz

* bias
xbias iref nbias vcc gnd bias_ref

* choke returns
xcr1 vr1 gnd cap_cmim w=36.46u l=36.46u $ 2 pf beside the stage 1 choke pin, 2.3 ohm at 34 ghz
xcr2 vr2 gnd cap_cmim w=36.46u l=36.46u $ 2 pf beside the stage 2 choke pin
xcr3 vr3 gnd cap_cmim w=36.46u l=36.46u $ 2 pf beside the stage 3 choke pin

* supply bypass
xcb1 vcc gnd cap_cmim w=57.68u l=57.68u $ 5 pf each, 20 pf with the feed's 0.5 nh puts the supply resonance near 1.6 ghz
xcb2 vcc gnd cap_cmim w=57.68u l=57.68u
xcb3 vcc gnd cap_cmim w=57.68u l=57.68u
xcb4 vcc gnd cap_cmim w=57.68u l=57.68u
.ends
