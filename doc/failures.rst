Design failures
===============

Each entry gives what failed, its cause and the fix. Figures name the run that produced them.

Coil model could not reach Q of 12
----------------------------------

The first coil model scaled Cox with inductance (25 fF per nH) over a 400 ohm substrate resistance. For coils above about 1.7 nH the substrate branch alone then loses more than a Q of 12 allows at 35 GHz, and the series resistance solved from Y11 came out negative. The neutralization coil needs about 2.1 nH. Cox and Csub are now 2 fF each over 100 ohm, which keeps the series resistance positive up to 3 nH. The ``coil`` bench checks Q at 35 GHz for 0.1 nH and 2.5 nH.

Collector stabilizer alone cost too much gain
---------------------------------------------

With only the collector series rppd and cap_cmim, the largest stage-1 MAG at 34 GHz that kept K at 1.15 from 1 to 100 GHz was 7.7 dB. This was found on a Python cascade of npn13G2 S-parameters that ngspice extracted at the typical corner at 0.6 mA per emitter, a sizing aid that is not kept in the project. The optimum drove the stabilizer to 5 pF and 20 ohm and the collector choke to 0.08 nH, which leaves nothing for the interstage match. The cause is that the coil over-cancels Cbc below 30 GHz, where the bare device has its lowest K. A series rppd in the neutralization branch damps that band, and the same cascade then gave 14 dB of MAG at K of 1.15.

First amplifier peaked out of band
----------------------------------

The first sizing maximized in-band gain at the typical corner only. The ``sparam`` bench at tt gave 36.4 dB minimum in band but a 39 to 43 dB peak at 22 GHz, and ``stability`` gave mu of 0.89 at 22 GHz at code 000. The sizing now penalizes gain outside the band above the in-band peak, and holds mu and the stage-1 K with margin at tt, ss_hot and ff_cold (codes 3 and 7).

Neutral bench did not converge at ss_hot
----------------------------------------

The first ``neutral`` deck cut the input match off the Q1 base by leaving its base end open. The input coil and the core's ``in1`` pin then had no DC path, and at ss_hot ngspice stopped with a singular matrix at ``in1`` and a failed operating point. The open end now goes to ground through 50 ohm, and the bench runs at every corner.

ngspice details
---------------

``pi`` is not defined in ngspice parameter expressions, so the coil model writes the number. The S-parameter vectors are ``s_1_1`` to ``s_2_2``, not ``s11``. The ``temp`` instance parameter of a resistor does not set its noise temperature to that value (it comes out as the value plus TNOM), so the noise figure is taken with a noiseless source instead.

Larger neutralization coil lost flatness at ff_cold
---------------------------------------------------

A second sizing raised the neutralization coil from 1.5 nH to 2.6 nH for more stage-1 gain and a lower noise figure. The Python cascade predicted 1.3 dB of flatness at ff_cold at code 333, but the ``sparam`` bench at ff_cold gave 4.1 dB, and the trimmed flatness there was 3.5 dB. The cascade leaves out the bias network, the rppd parasitics and the supply feed, and the higher-gain cascade is more sensitive to them. The coils, the coupling capacitors and the stabilizer resistor were then tuned with ngspice in the loop at tt, ss_hot and ff_cold, which brought the code-333 flatness to 0.9 to 1.5 dB at the four corners (``trim`` bench).

Mu only just above 1 at 1 GHz
-----------------------------

Below the band the amplifier is nearly lossless at its output, so mu tends to 1/\|S22\| and read 1.009 at ff_cold and 1 GHz in the tuning runs. A 1 kohm rppd from rfout to ground adds loss below the band and lifts mu to 1.11 at every corner (``stability`` bench) for 0.2 dB of gain.

Trim DAC headroom at ss_cold
----------------------------

At ss_cold and code 7 the PMOS output mirror of the DAC has 0.15 V across it, and its current is 7.8 % below the value with the output held at 0.7 V. Its Vdsat is 0.16 V where 0.1 V was budgeted. A plain mirror would need about 2.4 mm of width at 0.5 um length to bring Vdsat under 0.1 V and would still lose 6 to 8 %. The loss compresses the top of the trim range at ss_cold (code 7 gives 135 % of nominal instead of 140 %, ``dac`` bench). This is open and listed in ``signoff/pending``.

Coils with their drawn parasitics
---------------------------------

The coil model's fixed 2 fF over 100 ohm stood for no drawn coil. With the oxide and substrate branches taken from each coil's size, the 2.61 nH neutralization coil resonates near 31 GHz and needs a negative series resistance for Q 12, and the 1.2 nH input shunt coil resonates at 47.7 GHz (``coil`` bench, first run after the change). A coil near 1 nH is the largest that stays above 60 GHz, so Q1 became Nx=10 at the same 3 mA, whose 18 fF of Cbc a 1.2 nH coil of three turns resonates, and the input shunt coil dropped to 0.81 nH.

Supply rail made the amplifier oscillate
----------------------------------------

With the chokes on their own return pins, 2 pF at each pin and 30 pH rail segments between them, the ``stability`` bench gave mu of 0.58 and 0.65 at tt on the first circuit's sizes, and a sizing run gave mu of -0.16 at 27 GHz, where the rail and the pin bypasses resonate. A larger plain bypass only moved the dip (mu 0.78 with 5 pF). Each return pin now also has a 4 ohm rppd in series with 4 pF, near the rail segment's own impedance against the bypass, and mu is 1.11 at every corner and code extreme.

Plain second and third stages were not stable alone
---------------------------------------------------

The ``stages`` bench gave K of 0.45 for stage 2 and 0.54 for stage 3 at tt, lowest from 11 to 26 GHz, where an unloaded npn13G2 common-emitter stage has K below 1. A collector load on stage 2 alone reached 0.67 and a base load alone 0.75, because each acts on only part of that band. Stage 2 now has both, and stage 3 a base load only, so its collector swing is not lowered. The same loads take the gain out ahead of Q3.

Noise figure at ss_hot over the plan's budget
---------------------------------------------

The plan budgets 6.5 dB of noise figure at 34 GHz and ss_hot, and the specification allows 7 dB. Three attempts were recorded, all in sizing runs on the schematic unless named otherwise.

1. With the stage loads in and a 0.87 nH neutralization coil of two turns, code 333 gave 7.0 dB, because stage 1 had only 6.3 dB of MAG there and Q2's noise counted.
2. Q1 at 4.5 mA instead of 3 mA gave 6.4 dB and 1.2 dB more gain, but puts the stage currents at 14.7 mA against the specification's 13 mA, so it was not kept.
3. The 1.2 nH coil of three turns at the plan's 3 mA gave 6.2 dB before the rest was resized. After the output stage was moved to Nx=6 and the gain ahead of Q3 cut for linearity, the ``trim`` bench on the extracted core gave 6.72 dB at ss_hot with the held code 527, and after the damper and coil changes of the rail-resonance fix it gives 6.90 dB with the held code 447, whose stage-1 current is lower.

The figure stays in ``signoff/pending`` with the 7 dB row met.

After the review of the drawn core the row was reopened against the plan's 6.0 dB at the default and the trimmed code, and three more attempts were recorded on edited copies of the ``sparam`` decks with the extracted core unless named otherwise.

4. The stage-3 base load replaced by a 600 ohm shunt feedback resistor, stage 2 at 1.4 times its current into a 50 ohm load, and the coils resized for flatness gave 6.06 to 6.16 dB at ss_hot and code 333.
5. Q1 at 1.2 times its current with a 130 ohm collector stabilizer on top gave 5.90 to 5.93 dB, but 36.2 mW of DC power at ff_cold and code 777 against the locked 32 mW.
6. The currents shared out within the DC power (Q1 at 1.19, Q2 at 1.07 and Q3 at 0.91 times) with an 800 ohm feedback resistor and the coils resized again give 5.84 dB at ss_hot with the held code 577 and 6.31 dB at code 333 (``trim``, extracted).

The default code stays over 6.0 dB, and the row is listed in ``signoff/pending`` with its best figure.

Input compression point short of its target
-------------------------------------------

The target is an input 1 dB compression point of -17 dBm at 34 GHz, tt and code 333. Three attempts were recorded.

1. The first repaired amplifier on the first drawn core (Q3 at Nx=10 and 6 mA) gave about -21.1 dBm with 17.8 dB of gain, from a ``p1db`` deck run by hand at tt on the extracted core. A transient probe showed that Q3 compresses first.
2. A load-line output match was tried on the same core by sweeping the stage-3 choke from 0.15 to 0.5 nH and the output coupling cap from 100 to 400 fF. The resistance seen at c3 at 34 GHz never rose above 37 ohm, and only with \|S22\| at -3.5 dB. Q3's own output resistance through its Cbc is about 45 ohm and sits in parallel with the load, so no match lifts the swing much.
3. Q3 was moved to Nx=6 at 1 mA per emitter, which halves its Cbc, with a 159 fF output cap and a 0.24 nH choke. The load at c3 rose from 22.5 to 37.6 ohm and the output 1 dB point from -4.6 to -2.9 dBm, but the gain at 34 GHz rose to 19.1 dB, so the input point stayed at -21.0 dBm (``p1db``, tt, extracted, run by hand) and -21.2 dBm in a sign-off run, whose level schedule starts lower. After the rail-resonance fix below it is -20.98 dBm with 18.7 dB of gain at 34 GHz (``p1db``, tt, extracted), and -20.88 dBm with the shorter level sweep that the ``compression`` bench now runs. Taking the gain back down costs the 13 dB at ss_hot.

The row stays in ``signoff/pending`` with its best figure. The options left are more current in Q3 (beyond the specification's 13 mA in total) or less gain at code 333 with more of it in the trim. The section model built later shows that in the present circuit stage 2, not Q3, takes most of the compression (0.63 to 0.75 dB of the 1 dB at the four corners, ``compression``), because its collector drives stage 3's 41 + j107 ohm input, and a transient of the whole amplifier on the schematic, probed at the interstage pins, agrees (0.85 dB at the stage-2 output at -20 dBm against 1.12 dB at rfout). The next attempt should lower the swing at the Q2 collector.

Reopened after the review of the plan's changes, three more attempts were recorded (``doc/attempts/``, 4 to 6). Stage 2's collector load went from 110 to 50 ohm and the gain at 34 GHz and code 333 from 19.81 to 17.28 dB, which brought the point to -20.08 dBm at tt (``compression``, extracted). The plan's 1.4 times stage-2 current raised the gain and the output point together and left the input point at -20.17 dBm, and Q3 at its first current gave -19.93 dBm, both over the locked DC power at ff_cold. The row stays out of reach with six attempts.

Rail resonance at a crossing corner
-----------------------------------

The first ``make crossings`` run on the drawn core gave mu of 0.954 at 22.5 GHz at code 777, fast HBT with the passives at wcs, 1.32 V and -40 C (``stability``, extracted), while the four sign-off corners held 1.097. The 30 pH rail segments resonate with the 2 pF return bypasses near 22 GHz, where the gain is still 29 dB, and the 4 ohm, 4 pF dampers left too little loss there. Tying any one return pin to an ideal ground in a hand-edited copy of the run lifted mu above 1; a larger plain bypass made it worse (0.78). Each damper is now two 30 um rppd in parallel (3.3 ohm) with 5 pF, and mu at that corner is 1.098, its floor at 1.5 GHz, and 1.157 from 12 to 60 GHz (``make crossings``, ``stability``, extracted, code 777, after the coil changes below). The stronger damping lowers the return impedance in band and left a 0.9 dB hump at tt and code 333 (``sparam``, extracted), so five coils were resized from their sensitivities: the stage-1 choke to 75.5 um, the Q2 base coil to 60.5 um, the stage-2 choke to 47.5 um, the Q3 base coil to 78 um and the output choke to 53.5 um. The flatness at code 333 and tt is back at 0.53 dB.

Section model blind to the rail coupling
----------------------------------------

The first ``model`` bench, which cascades the three sections' two-ports cut at the interstage coupling-cap pins, gave a gain at 34 GHz within 0.24 to 0.35 dB of the whole amplifier at the four corners, but the band shape differed by up to 0.44 dB at tt and 0.63 dB at ff_cold (``model``, code 333, extracted). The model's flatness at the held code 337 at tt read 1.02 dB where the transistors give 0.53 dB. With the three 30 pH rail segments replaced by 1 mohm in a hand-edited copy of the tt run (schematic), the difference fell to 0.06 dB across the band, so the error is the coupling between stages through the rail, which a section driven alone does not carry. A two-port cascade can't hold that coupling, so nothing was changed. The model's gain error meets the specification's 1 dB but is over the plan's 0.3 dB budget at ss_cold and ff_cold, and the regret and best-code flatness that the model reports carry the same error.

Compression model with 50 ohm sections
--------------------------------------

The first ``compression`` bench ran each section between 50 ohm ports and cascaded the AM-AM curves against the power delivered into each section. At tt it gave an input 1 dB point of -17.6 dBm against -20.8 dBm from the whole amplifier (``compression``, extracted for the whole amplifier, schematic sections). The cause was the loads: section 3's input is 41 + j107 ohm at 34 GHz, so in the chain stage 2's collector swings 3.4 dB more than into 50 ohm. Each section is now run between the source and load impedances that the rest of the chain presents at 34 GHz. A first cut of that fixture read the drive as available power from 50 ohm while the fixture's source was 20 to 33 ohm, which overstated the power delivered into sections 2 and 3 by 3.9 and 1.8 dB and gave -23.5 dBm. With the drive scaled by 50 ohm over the source resistance the model gave -20.4 dBm at tt in a trial run, and its gain change at -26, -22, -20 and -18 dBm was within 0.04 dB of a whole-amplifier transient on the schematic run by hand. The ``compression`` bench now gives -20.37 dBm against -20.88 dBm for the whole amplifier at tt, and stays within 0.68 dB at every corner. Of the 1 dB at the model's point at tt, stage 2 takes 0.74 dB, stage 3 0.18 dB and stage 1 0.13 dB.

Stage 1 alone did not settle at its top levels
----------------------------------------------

The first ``compression`` bench at all four corners stopped with an error at tt and ss_hot: stage 1 alone, driven to the chain's -13 dBm level, was still drifting after the 20 ns limit (0.0057 dB in the last 1 ns at tt, against 0.004 dB). Stage 1 at 0.3 mA an emitter heats slowly under large drive. The sections now take the whole amplifier's levels only up to -15 dBm, the stretch target, and are held to 0.005 dB a chunk with a 0.01 dB settling check; the drift this leaves is about 0.1 dB of gain in stage 1 at its top levels, and the bench runs at every corner.

Bias bench lost its probes with the cut form
--------------------------------------------

When the top level became a wrapper around ``dunkar_chain``, the ``bias`` deck's probes of the choke currents (``l.xdut.xinter1.xlc.lseries#branch`` and the like) no longer existed, and all 20 mismatch samples stopped with a failed measure. The spread rows are stretch rows, so the sign-off run still ended OPEN and only printed them as not measured. The probes now go through ``xchain``, and the spreads read 10.1, 15.0 and 7.4 % again.

Rail estimate did not follow the drawn pins
-------------------------------------------

The top level joined ``vcc``, ``vr3``, ``vr2`` and ``vr1`` through three TopMetal2 segments of 55 um (30 pH each), while the drawn return pins sit 173 and 179 um apart on the core's lower edge and the ``vcc`` pin sat on the upper edge at the input end. With each segment at 173 um and 10 um wide (about 130 pH), the untrimmed flatness at code 333 rose from 0.53, 0.68, 0.68 and 0.48 dB to 1.63, 1.50, 1.31 and 1.62 dB at tt, ss_hot, ss_cold and ff_cold (``trim``, extracted, hand-edited top level). The coils had been sized against the old rail's resonance with the return bypasses: a star from the ``vcc`` pin gave 1.10 to 1.41 dB, and the same star at a hundredth of its length, which joins every return to the supply bypass, still gave 1.01 to 1.30 dB (edited copies of the ``sparam`` decks, extracted).

The ``vcc`` pin now stands on the upper edge straight above ``vr2``, between two pairs of the supply bypass caps, and the returns are fed as a star over the core whose lengths come from the drawn pin positions (``supply_rail``). Seven coils and the three interstage and output caps were then resized from their sensitivities, holding the worst flatness of the four corners at code 333 with \|S11\| and \|S22\| at -10.5 dB or lower. The first such sizing reached 0.35 to 0.54 dB but moved gain out of stage 1, and the noise figure at ss_hot and code 333 rose from 7.06 to 7.45 dB. The coils alone brought the noise figure down to 6.86 dB only at 1.05 dB of flatness. Stage 1's DAC output went from 293u to 322.2u, 10 % more Q1 current, which lowered the noise figure by 0.2 dB for 0.03 dB of flatness; 20 % would have taken the core's idle current at ff_cold to 18.09 mA, over its 18 mA row (``core_idle``).

The procedure then held the noise figure only by chance. The resized stage 1 tilts the band by 0.67 dB over its codes, so the flattest code took stage 1 down to code 0 or 1 at every corner, and ss_hot held 7.32 dB. The procedure now never trims stage 1 below its default code 3. The ``trim`` bench gives 6.93 dB at ss_hot with the held code 327 and 6.81 dB at code 333 (extracted). The price is gain: the resized circuit has 19.81 dB at 34 GHz, tt and code 333 where it had 18.72 dB, and its input compression point fell from -20.88 to -22.41 dBm (``compression``, tt, extracted).

The star also took the coupling between stages out of the rail: the section model's gain at 34 GHz is now within 0.01 dB of the whole amplifier at every corner (``model``, extracted), where it was 0.24 to 0.35 dB off. The planted fault that returns the stage-2 choke to ``vr3`` then moved the procedure's regret to only 0.31 dB at ff_cold, under the 0.5 dB row that had caught it, so it is now held to the model's band agreement, which it takes to 0.17 to 0.32 dB against a budget of 0.2 dB.

Compression deck stopped on a garbled loop
------------------------------------------

The ``compression`` bench failed at tt in a clean-clone CI run with ``Error: windo: no such variable``, and reruns by hand gave ``windo@`` and later ``&sP6n``, so words of the deck's own loop were being overwritten from its second pass on. Printing the ``fourier`` table instead of redirecting it to ``/dev/null`` cleared one run, but the next sign-off run failed the same way at tt, deterministically for that netlist. Running ``fourier`` on the transient plot itself, without the cut-out plot, cleared the whole amplifier but gave ``syntax error in line segment`` in the section decks, and a section deck whose loop held no ``fourier`` ran clean, so ``fourier`` inside a ``while`` body corrupts the stored loop. The deck now takes each fundamental from its own transform: the last two periods weighted by a Hann window, integrated with ``integ`` on the transient's own time points. The window has nulls at DC and at every harmonic over two whole periods and tapers to zero where it cuts a time step, and on a 1 V sine it reads 1.000004 V where ``fourier`` read 0.9968 V.

Stage-3 base load set the noise figure at ss_hot
------------------------------------------------

At ss_hot and code 333 the 75 ohm base load of Q3 gave 17.5 % of the output noise at 34 GHz, Q2 20.1 %, Q3 12.6 % and the 190 ohm neutralization branch 8.4 %, while Q1 and the input network gave 29 % (``.noise`` with one point per summary, extracted, edited copies of the ``sparam`` deck). Without the base load stage 3 alone had K of 0.45 to 0.69 from 11 to 40 GHz, so its loss can't be made to act only below the band. It was replaced by an 800 ohm shunt feedback resistor from c3 to b3 behind a 1.4 pF block, whose noise current is a fifth of the base load's for the same damping, and stage-3 K is 1.32 or more at every corner (``stages``, extracted). The noise figure at ss_hot and code 333 fell by 0.9 dB before the coils were resized.

Branch resistor could not be bypassed in band
---------------------------------------------

The 190 ohm resistor in the neutralization branch gave 8 to 11 % of the output noise at ss_hot. Without it stage 1 alone had K of 0.10 to 0.56 from 9 to 29 GHz, and with 0.15 or 0.3 pF across it, which shorts it at 34 GHz, K was still 0.13 to 0.58 (``neutral``, extracted, edited copies), because the over-cancelled band reaches well into the twenties where such a cap does not yet act. The resistor stays, and stage 1 carries more of the gain instead: its collector stabilizer went from 93 to 130 ohm and Q1's current up by 19 %, which keeps stage-1 K at 1.32 or more (``neutral``, ff_cold, extracted).

Stage 2 at 1.4 times its current broke the DC power row
-------------------------------------------------------

With stage 2 at 1.46 times its current into a 50 ohm collector load and Q1 at 1.2 times, the ``power`` bench gave 36.2 mW at ff_cold and code 777 against the locked 32 mW (29.3 mW at tt), and the core's idle current 21.5 mA at ff_cold against its 18 mA row. The margin left at ff_cold is about 1.2 mW, so the currents were shared out within it: Q1 at 4.0 mA (1.19 times), Q2 at 4.37 mA (1.07 times) with the 50 ohm load, and Q3 at 5.26 mA (0.91 times) at tt, which gives 25.1 mW at tt and 31.06 mW at ff_cold (``power``, extracted).

DAC mirror fingers beyond the PMOS model's width
------------------------------------------------

The output PMOS of each DAC was drawn in 60 fingers of up to 17.67 um, while the kit's PMOS model is valid to 10 um a finger. At equal total width 17.7 um fingers gave about 9 % less current than 10 um ones, and 30 um fingers 76 % less (``dac``, schematic, edited copies). Every mirror is now in fingers of 10 um at 0.5 um length. A mirror large enough to bring Vdsat under the 0.1 V budget at ss_cold needed 966 fingers, and because the extraction makes each finger its own device, the ``power`` transient on the extracted core took 25.6 s instead of 6.8 s, which would have put the ``compression`` bench near 40 minutes a corner. The mirrors are therefore 46, 70 and 98 fingers with a 6 finger diode, about the old count, and Vdsat at ss_cold is 0.125 V. The spans hold 134.5 % or more at code 7 at every corner with the base feeds of stages 2 and 3 cut to 1 kohm and 800 ohm, whose smaller base-current drop gives the headroom back (``dac``, schematic).

HBT model's NaN message away from tt
------------------------------------

The logs of several benches at ss_hot, ss_cold and ff_cold carried one line saying that the kit's temperature limiting function had received NaN. It comes from the first direct Newton pass of the operating point, which starts from the junction guess far from the answer; that pass fails and dynamic gmin stepping then converges, and every affected log shows the message followed by the gmin stepping. With ``.option noopiter``, which skips that pass, the message is gone, the ``dac`` figures agree to seven digits, and its 18 thermal nodes are finite and identical (2.1 to 15 K of rise at ss_cold). Whether it appears depends on how far the ambient is from the card's 27 C TNOM. No change was needed.

Dummy NMOS took the whole ground net as its source
--------------------------------------------------

The trim DAC dummies had drain, gate and source on gnd. Magic gives a device whose drain and source share a net only one terminal with an area of its own, and the netlister then charges the other terminal, once, with the metal1 area of the whole net, so X5 read 802 um2 and 8.1 mm of source and the other 53 dummies read zero. Each dummy now ties its drain, gate and source to each other and not to gnd, with its body on the grounded ring, so the extra terminal reads its own node. LVS still drops the dummies.

Collector stacks above their via rating
---------------------------------------

The collector pillars had nine cuts of Via1 to Via4 and one TopVia1, so Q3's 8.4 mA at code 777 was 2.3 and 6 times their rating (0.4 and 1.4 mA a cut, SG13G2 Process Specification Rev. 1.2, section 2.15). The pillars now run 2 to 4 um down their pin straps. After Q1's current went up, its 15 cuts carried 6.08 mA at ff_cold and code 777 (ratio 1.013, ``vias``), so stage 1's pillar was lengthened to 21 cuts.

Centring target against the flatness window and the prediction
---------------------------------------------------------------

With the rule that takes the code nearest 16.5 dB within 0.2 dB of the flattest band, the first ``trim`` runs on the resized core gave 18.0 dB at tt because no code near the target lay inside the window (0.93 dB flat at best between 16.5 and 17 dB, against 0.44 dB for the flattest). After the coils were resized for 0.25 dB of flatness at code 333 the tt part reaches the target, and ships with 16.51 dB (``trim``, tt, extracted). A trial that barred stage 2 below code 3 left only stage 3 to lower the gain, so an ss part 0.8 dB above its corner could no longer reach the target, and it was dropped; stage 2 below code 3 is ranked last among near ties instead. Parts trimmed several steps from code 333 see the additive prediction miss by up to 0.11 dB and their flatness worsen by up to 0.22 dB (ss part at ss_hot), both listed in ``signoff/pending``.

Coil sizing ran past the coils' own limits
------------------------------------------

The sensitivity sizing of the resized circuit, which held flatness, matches and the noise figure but not the coil rows, took the input shunt coil to 140.6 um (1.27 nH), whose self-resonance fell to 45.4 GHz against the 60 GHz row (``coil``), and drove the Q2 base coil below the size a one-turn spiral of 6 um trace can have. The shunt coil was capped at 106 um (63.2 GHz) and the Q2 base coil held at its earlier 34 um, and the rest were sized again around them. The Q2 base coil stays far shorter than the 170 um between the ``x1`` and ``b2`` pins that it must join, so the wire between those pins is not yet in the model.

Leads from the floorplan detuned every match
--------------------------------------------

With the fifteen TopMetal2 leads of the floorplan in the coil networks (20 to 99 um each), the neutralization coil in a second row with 66 um leads and the branch's TopMetal1 run inside the core, the amplifier at code 333 peaked near 32 GHz and fell 1 dB by 40 GHz. Its flatness went from 0.50 to 3.58 to 4.25 dB at the four corners (``sparam``, extracted, first run with the leads). The interstage leads alone are about 0.13 nH between ``x1`` and ``b2``, more than the series coil they join, and every choke gained 30 to 60 pH of leads. The coils and the interstage caps were sized again with the leads in place, in a loop that ran the ``sparam`` decks of the sign-off run at all four corners and held flatness, the matches, mu, the noise figure at ss_hot and the gain at tt together. The leads now carry most of the interstage inductance (the series coil into ``b2`` is 14 um across), and ``xcc1`` resonates with them near 40 GHz.

The first sizing runs drove the input shunt coil past the 60 GHz self-resonance row and the Q2 base coil below its smallest spiral, so the shunt coil became three turns of 2 um trace and the small coils single turns of 4 um. A neutralization coil smaller than 82 um flattened the band (0.34 dB at 66 um, ``sparam``, tt) but raised the noise figure at tt from 4.16 to 4.99 dB, so the largest coil that resonates above 60 GHz stays. Shortening the choke-1 leads by moving ``vr1`` beside ``c1``, tried on edited copies of the decks with the moved length added to the ``c1`` net, needed a larger choke for the same band and left the flatness where it was, so the return pins stay where they are drawn.

Leads of 6 um did not fit between the pins
------------------------------------------

The collector, emitter, base and branch pins stand 5.5 to 8.25 um apart, so leads of the supply star's 6 um width with TopMetal2's 2 um spacing overlapped at the pins. The leads are 3 um wide, which costs about 10 % more inductance than 6 um over the same length.

A lead of no length spoiled the coil bench
------------------------------------------

The ``coil`` bench measures each coil without its leads by setting their scale to zero. The line model then held a zero resistor, which ngspice raises to 1e-12 ohm, and the resulting conductance of 1e12 S cost the solver its precision on the coil next to it: the input shunt coil read a Q of 7.3 instead of 12 (``coil``, tt). A run of no length now keeps 0.1 mohm, and every coil reads 11.99 to 12.00.

Collector Metal1 link kept the current
--------------------------------------

The first redraw put a Metal2 to Metal4 plate along each collector strip, tapped by a column of Via1 cuts, beside the old 1 um Metal1 link from the strip to the pillar. The link's path has no Via1, whose 9 ohm a cut makes the plate's path the longer one, so the link still carried most of the current: 0.95, 1.46 and 2.37 times its rating for stages 1 to 3 (``layout/via_current.py`` on the drawn core at 6.3, 6.9 and 8.3 mA). Without the link the plate carries it, and the worst metal ratio is 0.65 at ff_cold (``vias``).

Floorplan script split a straight lead
--------------------------------------

The first floorplan script reported a lead that runs straight down to its coil as two runs, above and below its jog, and the netlist would have summed their partial inductances, which leaves out the mutual inductance of the two halves (about 15 % low for the 68 um leads of the neutralization coil). A straight lead is now one run.

Mutual inductance from controlled sources stalled the transients
----------------------------------------------------------------

The supply star's mutual inductances were first written as controlled sources: each run's current copied by a current-controlled source into an inductor of the mutual value, and that inductor's voltage added in series with the other run. It matched a ``k`` element exactly in ``.sp``, but the first whole-amplifier transient of the ``compression`` bench stopped at 12 ps with a time step of 1e-24 s (trouble reported at the stage-3 reference HBT), and the deck's level loop then resumed the aborted transient for an hour without advancing. The mutual element is now a coupled pair of real inductors with a ``k`` of 0.9 in series with both runs, whose share the runs leave out of their own inductance, and the transient runs as fast as with the old star. The sweep now fails when a resumed transient does not advance (``benches/stepped.py``).

Level loop garbled in ngspice
-----------------------------

With the retuned circuit the ``compression`` bench failed at every corner: a line of the deck's level loop, or later the value of a variable the loop had set, turned to binary from the loop's second or third pass (``Error: RHS "2*sqrt(drive_re[last]^2 + drive_im[last]^2..." invalid``), and some section decks stopped with ``malloc(): unaligned fastbin chunk detected``. The same decks had run clean on the circuit before, so the fault moves with the netlist and the heap's layout. Five changes to the control section were tried on copies of the failing decks, and each still failed in some deck: the loop's vectors moved to a plot of their own, one stop condition on a node instead of a stop deleted and set again each chunk, the transform taken out of the loop, the loop written out as passes, and each failed deck run again up to three times (all three attempts failed alike). A fixed schedule without resuming left the thermal tails unsettled at 5 and 8 ns a level (up to 0.026 dB in the last 1 ns at ss_hot, against the bench's 0.006 dB), and holds long enough would have doubled the bench's run time. The stepping now runs from Python (``benches/stepped.py``): ngspice in pipe mode loads the netlist, and each command of the same adaptive sweep is sent once and its output read, so no loop text is stored in ngspice. It gives -20.38 dBm at tt as the loop did on the circuit before the fault, and runs clean at all four corners.

Slow part with fast passives under the tester floor
---------------------------------------------------

The crossing runs on the retuned circuit (``make crossings``, ``trim``, extracted) found that a part of slow process with its passives at bcs reads at most 15.1 dB at the tester even at code 777, under the procedure's 16 dB floor, so the procedure flags it and the verify step fails it, although it would ship with 16.77 dB at its own supply and temperature. The retune with the leads traded gain at code 333 for flatness (16.78 dB at tt, where the circuit before the leads had 17.17 dB), and the ss part at the sign-off corners now needs code 777 to reach 16.39 dB at the tester. No fix was made; the case is listed in ``signoff/pending``.

DAC output headroom at 0.35 um
------------------------------

The review of the margins planned 30 mV of headroom over Vdsat for every DAC output at code 7, from a 0.35 um output PMOS at 1.25 times the width (about 31 mV for stage 3 at ss_cold by estimate). On the kit's model the saturation voltage flattens near 0.1 V at -40 C, while only 0.126 V stands across the stage-3 device at ss_cold, so the estimate did not hold. Four mirrors were run (``dac``, ss_cold, schematic, stage 3 at code 7): 0.35 um at 1.5 times the width gave 18.2 mV, at 2 times 22.6 mV and at 4 times 29.5 mV, and 0.2 um at 2 times gave 33 mV. The 0.2 um mirror meets the row, but the drain voltage then moves its ratio, and it takes 9 to 10 % of every stage's current at ss_cold, so it was not used. The mirror is built at 0.35 um and 1.5 times the width (a nine-finger diode), which keeps 18.2 mV, about eight sigma of the reference HBT's Vbe spread at -40 C, and the row stays open in ``signoff/pending``.

Bench include lost in a copied deck
-----------------------------------

With the supply feed, the reference and the trim pins moved into ``benches/harness.sp``, the compression tests failed: they run a copy of the ``p1db`` netlist in a scratch folder, and its relative include of the harness no longer resolved there. The compression bench and the test now write the harness include as an absolute path, as they already did for the top level.

Trim pins read outside the harness
----------------------------------

The first sign-off run with the bench harness stopped the ``trim`` bench at every corner: the step runs print the trim pins' source voltages to check that each code took, and those nodes now sit inside the harness instance, so the printout was empty. The bench now reads ``v(xharness.s1b0)`` and the rest, and its test reads a file of the same names.

Power bench crashed after its transient
---------------------------------------

A clean-clone CI run stopped with the ``power`` bench at tt ended by a segmentation fault (ngspice exit code -11), so its DC power and supply resonance were not measured; twelve runs of the same deck here and the other three corners of that run ended normally. The deck ran its AC sweep for the supply resonance after the DC power transient, in one circuit. Under valgrind, that AC sweep read and wrote freed memory 48 times in ngspice 45, while the transient alone, an operating point followed by the same AC sweep, and the AC sweep before the transient each ran with no error. Whether a run crashed depended on what the freed block held at the time. The deck now resets the circuit between the transient and the AC sweep, and valgrind finds no error in it; the figures are unchanged (25.18 mW and 1.035 GHz, ``power``, tt, schematic).

Verify rejected good parts with mismatch
----------------------------------------

The ``trim_mismatch`` bench, which runs the trim flow on 48 typical mismatch samples of the extracted core, found that verify rejected 11 of them. Ten of those reach the floor and meet every acceptance row at 1.08 V and 85 C and at 1.32 V and -40 C, and fail on the agreement check alone, by up to 0.53 dB against the 0.25 dB tolerance. It also rejected 6 of 16 slow and 2 of 16 fast samples. The tolerance was sized on the prediction error of the four corner parts without mismatch (0.004 to 0.15 dB). A part's stage steps follow its own currents, which the kit's mismatch spreads by 7 to 13 % sigma (``bias``, tt, extracted), so a part trimmed several steps from code 333 misses the typical steps of the gain table although its code is right. The stage's own current explains most of the miss: on runs of the first 48 samples, outside the project, it took the rms error of stage 1's step from code 3 to 0 at 26.5 GHz from 0.095 to 0.016 dB.

The gain table now carries a spread row for each stage, the rms difference between a part's steps and the table's as a fraction of the step, from 96 mismatch samples whose seeds are apart from the bench's. The tolerance is 0.1 dB of tester repeatability plus three times that spread of each stage's step to the written code. The errors of the three stages were first added in quadrature. With the spread taken from samples 49 to 96 of the exploratory runs, the largest miss over samples 1 to 96 at tt (the bench's 48 among them) and 32 slow and 32 fast samples reached 4.2 sigma, because a part that reads low for its currents is trimmed up where the same currents make its steps larger, so the stages' errors share a sign. Added in line, the largest was 2.8 sigma, and three sigmas were taken. The bench now rejects no part on the agreement check (``trim_mismatch``, extracted), and the samples that fail verify fail on the floor. The price is the stuck-pin coverage far from code 333, which the datasheet's table gives.

Core spacing beside wide metal
------------------------------

The drawn core broke two wide-line spacing rules of the kit that its KLayout deck, as the sign-off runs it, does not report. Each collector plate on Metal2 to Metal4 started 1.0 um from its transistor's axis, 0.23 um from the emitter strap, where Mn.e asks 0.24 um beside a line wider than 0.39 um; and the stage-3 feedback cap stood on a fixed floor 0.3 um above the output cap, whose Metal5 plates are both wider than 10 um, where Mn.f asks 0.6 um. The plate now starts at the collector strip's edge (0.25 um), and the feedback cap's floor is the output cap's top plus 0.6 um. Both rules are now judged by ``layout/wide_spacing.py`` in the unit tests. The extraction (``signoff extract``, capacitance only) then gave 2.6 fF in place of 4.5 fF between ``rfout`` and the feedback cap's bottom plate, which stands at stage 3's base in band, and 0.6 to 1.0 fF less from each collector to its emitter. With these the held codes moved to 507, 477 and 407, and the trimmed flatness at ff_cold rose from 0.91 to 1.46 dB, over the specification's 1 dB stretch, with every locked row still met (``trim``, extracted). No circuit change was made with the fix.

Bus error in a compression section run
--------------------------------------

One of three clean-clone CI runs of the same circuits and benches stopped the ``compression`` bench at ss_cold: ngspice 45 ended with ``internal error -- bus error`` on a ``resume`` of the stage-2 section's stepped run (schematic), so ``model_p1db_agreement`` had no value there and the run failed. The other two runs, with the same decks and seeds, ran that corner to the end. The fault was not reproduced or mended; a crash still fails the bench.
