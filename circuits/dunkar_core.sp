.subckt dunkar_core rfin in1 b1 nt1 c1 e1 x1 b2 c2 e2 x2 b3 c3 e3 rfout vr1 vr2 vr3 vcc gnd iref
+ t1b0 t1b1 t1b2 t2b0 t2b1 t2b2 t3b0 t3b1 t3b2

* input
xcin in1 rfin cap_cmim w=51.64u l=51.64u $ 4 pf dc block, 1.2 ohm in band, bottom plate on the 50 ohm port

* stage 1
xq1 c1 b1 e1 gnd npn13G2 Nx=10 $ 4 ma at 0.4 ma per emitter, its 18 ff of cbc lets a coil near 1 nh neutralize it
xbias1 nbias t1b0 t1b1 t1b2 b1 vcc gnd stage1_bias

* neutralization and stabilizer
xrn nt1 nn1 gnd rppd w=2u l=1.23u b=0 $ 190 ohm, keeps stage-1 k at 1.4 at ff_cold and code 7
xcn c1 nn1 cap_cmim w=28.23u l=28.23u $ 1.2 pf dc block, branch resonance near 4 ghz
xrst c1 st1 gnd rppd w=1.53u l=0.5u b=0 $ 130 ohm collector load, the least loss that keeps stage-1 k above 1.25
xcst st1 gnd cap_cmim w=30.5u l=30.5u $ 1.4 pf, keeps the load resistive from 2 ghz up
xcc1 c1 x1 cap_cmim w=8.04u l=8.04u $ 98 ff series c, in series resonance near 40 ghz with the 0.15 nh of leads and coil to b2

* stage 2
xq2 c2 b2 e2 gnd npn13G2 Nx=7 $ 4.4 ma at 0.6 ma per emitter
xbias2 nbias t2b0 t2b1 t2b2 b2 vcc gnd stage2_bias
xrs2 b2 st2 gnd rppd w=2.3u l=0.5u b=0 $ 86 ohm base load, with xrt2 holds stage-2 k above 2
xcs2 st2 gnd cap_cmim w=30.5u l=30.5u $ 1.4 pf
xrt2 c2 ct2 gnd rppd w=3.98u l=0.5u b=0 $ 50 ohm collector load, stage 2 at 1.4 times the current for the same gain
xct2 ct2 gnd cap_cmim w=30.5u l=30.5u $ 1.4 pf
xcc2 c2 x2 cap_cmim w=6.89u l=6.89u $ 72 ff series c into q3

* stage 3
xq3 c3 b3 e3 gnd npn13G2 Nx=6 $ 5.3 ma at 0.9 ma per emitter, near peak ft, so its small cbc leaves a high output resistance for the swing
xbias3 nbias t3b0 t3b1 t3b2 b3 vcc gnd stage3_bias
xrf3 c3 fb3 gnd rppd w=1u l=2.86u b=0 $ 800 ohm shunt feedback holds stage-3 k above 1.3, its noise a fifth of a base load's
xcfb3 b3 fb3 cap_cmim w=30.5u l=30.5u $ 1.4 pf dc block, bottom plate on the feedback node
xcout c3 rfout cap_cmim w=25u l=25u $ 0.94 pf dc block, nearly a short in band, so the choke alone matches the output
xrbleed rfout gnd gnd rppd w=0.5u l=1.69u b=0 $ output bleed, loss below the band keeps mu above 1 at 1 ghz

* bias
xbias iref nbias vcc gnd bias_ref

* choke returns
xcr1 vr1 gnd cap_cmim w=36.46u l=36.46u $ 2 pf beside the stage 1 choke pin, 2.3 ohm at 34 ghz
xrd1a vr1 dm1 gnd rppd w=30u l=0.5u b=0 $ 3.3 ohm with its twin, damps the rail segments against the bypass near 22 ghz
xrd1b vr1 dm1 gnd rppd w=30u l=0.5u b=0
xcd1 dm1 gnd cap_cmim w=51.59u l=64.61u $ 5 pf, 2.5 times the bypass
xcr2 vr2 gnd cap_cmim w=36.46u l=36.46u $ 2 pf beside the stage 2 choke pin
xrd2a vr2 dm2 gnd rppd w=30u l=0.5u b=0
xrd2b vr2 dm2 gnd rppd w=30u l=0.5u b=0
xcd2 dm2 gnd cap_cmim w=51.59u l=64.61u
xcr3 vr3 gnd cap_cmim w=36.46u l=36.46u $ 2 pf beside the stage 3 choke pin
xrd3a vr3 dm3 gnd rppd w=30u l=0.5u b=0
xrd3b vr3 dm3 gnd rppd w=30u l=0.5u b=0
xcd3 dm3 gnd cap_cmim w=51.59u l=64.61u

* supply bypass
xcb1 vcc gnd cap_cmim w=57.68u l=57.68u $ 5 pf each; with a 0.5 nh feed, the star and the choke-return bypasses the supply resonates near 1.03 ghz
xcb2 vcc gnd cap_cmim w=57.68u l=57.68u
xcb3 vcc gnd cap_cmim w=57.68u l=57.68u
xcb4 vcc gnd cap_cmim w=57.68u l=57.68u
.ends
