Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the specification, the plan, the locked limits and the kit. They worked by hand from the model cards, so their figures are estimates. A second review of the plan and the specification followed, again by reading only. The first circuit was then reviewed by a reviewer who read the specification, the plan, the circuits and their sign-off results and made three short ngspice runs. The drawn core was reviewed the same way, with about 30 short runs from copies of its sign-off decks. Each finding that held is listed below with the fix and the run that now covers it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - With the neutralization coil alone, the first stage has K of 1 only near 34 GHz and K of 0.1 to 0.2 from 21 to 26.5 GHz. The coil value that maximizes MAG puts K at exactly 1.
     - blocker
     - A series rppd and cap_cmim load on the Q1 collector and a series rppd in the neutralization branch, both inside the core (see N1). No resistance on the base.
     - ``neutral`` at every corner and stage-1 codes 0, 3 and 7; ``stability`` at codes 000 and 777
   * - R2
     - A DC block of 100 to 200 fF in the neutralization branch resonates at 7 to 10 GHz, where K falls to 0.5.
     - blocker
     - The DC block is 1.2 pF, so the branch resonates near 3 GHz.
     - ``neutral`` from 1 GHz
   * - R3
     - The stabilizer costs stage-1 gain, so the original gain and noise budgets do not hold at ss_hot.
     - major
     - Budgets redone, matches kept at a loaded Q of 1 or less.
     - ``trim`` at ss_hot (gain, noise figure)
   * - R4
     - A 1:10 mirror on an Nx=5 device gives half the planned Q1 current.
     - major
     - Mirror ratios equal the RF device's Nx (1:5, 1:7, 1:10) with one reference emitter at the RF density.
     - ``bias`` at every corner
   * - R5
     - Every npn13G2 instance has an area sigma of 10 %, so a mirror spreads by about 14 % and a trim of 72 % to 121 % leaves 30 % of parts unrestorable.
     - major
     - The DAC spans 70 % to 140 % in 10 % steps with code 3 nominal.
     - ``bias`` with 20 mismatch samples; ``dac``; ``power`` at 777
   * - R6
     - With low readings no code reaches the 11 dB floor and the procedure returns nothing. A reading of "nan" passes a plain range test.
     - major
     - The highest-minimum code is returned and flagged. Non-finite readings are refused. The exhaustive search uses the same floor, at the table frequencies.
     - ``tests/test_procedure.py``
   * - R7
     - Compression transients in the ``model`` bench would put CI near 30 minutes.
     - major
     - IP1dB has its own ``compression`` bench, which also runs the whole-amplifier transient beside the three section transients, and ``model`` holds only ``.sp`` runs.
     - CI run time printed by ``.ci/run``
   * - R8
     - Self-heating raises each stage current about 11 % above the Nx ratio.
     - minor
     - The DAC current is set from a simulated typical run.
     - ``bias``, ``dac``
   * - R9
     - At ss_cold and code 7 the PMOS mirror is left 0.14 V.
     - minor
     - Chokes are 0.5 nH or less and headroom is budgeted at code 777. The mirror still loses about 8 % at ss_cold and code 7 (see the failure notes).
     - ``dac`` at ss_cold
   * - R10
     - A stage code moves the gain level almost uniformly, so the trim cannot repair poor flatness.
     - minor
     - Flatness is set by the stagger and the trim centres the level.
     - ``trim`` prints the untrimmed flatness and each stage's tilt range

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S1
     - Each corner was re-trimmed at its own supply and temperature, while a production part is trimmed once at 1.2 V and 27 C and then held. A code picked at 11.0 dB on the tester could fall below 10 dB at 85 C.
     - major
     - The ``trim`` bench takes the tester readings at the corner's process but at 1.2 V and 27 C, and then measures every row at the corner's own supply and temperature with that code held. The floor is set from the simulated drop.
     - ``trim`` at every corner
   * - S2
     - The acceptance rows are judged on the schematic in a configuration of kind models, so wiring capacitance, DRC and LVS are not seen.
     - major
     - Not built yet. The core has no layout, so its configuration of kind analog cannot exist. It is listed as open.
     - ``signoff/pending``
   * - S3
     - In ngspice the 50 ohm source of a ``.noise`` run sits at the circuit temperature, so at 85 C the usual ratio understates the noise figure by 0.7 dB.
     - major
     - The source resistance is noiseless (the port's own resistance is noiseless in ``.noise``), and the noise figure is 1 plus the amplifier's input-referred noise over that of 50 ohm at 290 K. Tested on a 6 dB pad at 85 C and 27 C against the textbook value.
     - ``tests/test_rf.py``

Changes after the review
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - N1
     - The plan's collector stabilizer alone gives at most 7.7 dB of stage-1 MAG at 34 GHz for K of 1.15 at tt (Python cascade of typical-corner device S-parameters, see the failure notes), and only with a 5 pF, 20 ohm load and a 0.08 nH choke that leaves no room for the interstage match.
     - major
     - A series rppd in the neutralization branch damps the band below 30 GHz where the coil over-cancels Cbc. The review of the first circuit examined it (R13), and it is now sized by the rule.
     - ``neutral``
   * - N2
     - Below the band the output is nearly lossless, so mu tends to 1/\|S22\| and read 1.009 at ff_cold and 1 GHz during sizing.
     - minor
     - A 1 kohm rppd from rfout to ground inside the core. The review of the first circuit found that it holds mu at 1.11 or more at every corner and both code extremes.
     - ``stability`` at codes 000 and 777

Review of the first circuit
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R11
     - Every coil had 2 fF of oxide capacitance over 100 ohm whatever its size. A 2.61 nH TopMetal2 spiral carries 12 to 23 fF, and with that the trimmed flatness at ff_cold was 4.5 dB and \|S11\| -5.3 dB.
     - blocker
     - Each coil is given its drawn size (outer edge, turns, trace width). Its inductance comes from the modified Wheeler formula, its oxide capacitance from the kit's Magic extraction values and its substrate branch from the substrate conductivity of the kit's openEMS stack-up. The series resistance is solved for Q 12 at 35 GHz. Every coil must resonate at 60 GHz or above, so the neutralization coil is now 1.2 nH on an Nx=10 Q1, whose 18 fF of Cbc it resonates.
     - ``coil`` at every corner, one Q row and one self-resonance row for each of the eight coils
   * - R12
     - The three chokes and the supply bypass met at one ideal node. 20 pH between them took mu to 0.38 at ff_cold.
     - blocker
     - Each choke returns to its own core pin with a 2 pF bypass, and the top level joins the pins and vcc through three TopMetal2 segments of 55 by 10 um (30 pH and 60 mohm each, from the segment's size). With the rail in place the amplifier oscillated near 27 GHz (see the failure notes), so each return also has a damper, now 3.3 ohm in series with 5 pF after mu fell to 0.95 at a crossing corner. Stages 2 and 3 have their own K rows.
     - ``stability``, ``trim`` and ``stages`` at every corner, and ``make crossings``
   * - R13
     - The 390 ohm branch resistor dominated the neutralization branch, and the coil value was picked for flatness, not by the specification's rule.
     - major
     - The coil is chosen by the rule. Stage-1 MAG at 34 GHz rises with the coil up to the largest coil that passes R11 while K stays above 1.2, so that coil is used. The branch resistor is 190 ohm, the least that keeps stage-1 K at 1.3 at ff_cold. The bench prints MAG and K at 0.8 and 1.2 times the coil.
     - ``neutral`` at every corner and stage-1 codes 0, 3 and 7
   * - R14
     - No verify measurement confirms the procedure's code, and the command line's floor differed from the bench's.
     - major
     - The procedure has a verify step at 26.5, 30, 33, 37 and 40 GHz: every reading at the floor or more, a spread of 3 dB or less, and the table frequencies within 0.25 dB of the prediction. One 16 dB floor serves the command line, the ``trim`` bench and the model's search.
     - ``tests/test_procedure.py`` (a pass, a stuck pin, a low part, a tilted part, bad verify readings); the ``trim_verify`` row at every corner
   * - R15
     - The amplifier had 29.6 dB of gain at tt, so its input compression point was near -29 dBm.
     - major
     - Gain is taken out ahead of Q3 by the stage-2 base and collector loads and the stage-3 base load, which also hold each stage's K above 1. Code 333 now gives about 18 dB at tt on the schematic. A whole-amplifier transient gives the input 1 dB compression point.
     - ``sparam``, ``trim`` and the whole-amplifier transient of ``compression`` at every corner

The changes that these fixes brought beyond the plan (the stage-2 and stage-3 stabilizers, the dampers at the choke returns, Q1 at Nx=10 with its 1:10 mirror and a smaller DAC output) have had no independent review, and are listed as open in ``signoff/pending``.

Review of the drawn core
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R16
     - The rail did not follow the drawn pins. The return pins sit 173 and 179 um apart on the core's lower edge and ``vcc`` sat on its upper edge at the input end, while the rail joined them through 55 um segments of 30 pH. At the drawn pitch the trimmed flatness rose to 1.37 to 1.70 dB.
     - major
     - The ``vcc`` pin stands above ``vr2`` and the returns are fed as a TopMetal2 star over the core, whose lengths, mutual inductances and pin positions are written once in ``supply_rail``. A unit test reads the pins from the drawn GDS and fails when they differ. The coils and the interstage and output caps were resized on that network, and stage 1's DAC output raised 10 % for the noise figure (see the failure notes).
     - ``trim``, ``stability`` and ``stages`` at every corner; ``tests/test_supply_rail.py``; ``make crossings`` with the star at 0.5 and 2 times its length
   * - R17
     - The noise limit at ss_hot held only through the procedure's tie-break, and the stabilizing resistors downstream cost 1.28 dB.
     - major
     - In part. Stage 3's base load became an 800 ohm shunt feedback resistor, stage 1's collector stabilizer went from 93 to 130 ohm and Q1 carries 19 % more current, so the noise figure at ss_hot is 5.73 dB at the held code and 6.31 dB at code 333. The neutralization branch keeps its resistor, because a cap across it left stage-1 K at 0.13 (see the failure notes). The default code misses the plan's 6.0 dB, and Q1 and the input network give 40 to 50 % of the output noise, not 55 %.
     - ``trim`` at every corner (``nf34_db``, ``nf34_default_db``, the codes one step away and ``noise_share_input_pct``); ``noise_budget`` and ``noise_share`` in ``signoff/pending``
   * - R18
     - The stage-3 DAC has no headroom at ss_cold, and the ``dac`` bench measures only the 570u mirror into one Nx=1 device.
     - major
     - The ``dac`` bench measures each stage's DAC in a copy of its own mirror, reference and RF device, kept equal to the core by a unit test. The base feeds of stages 2 and 3 fell to 1 kohm and 800 ohm and the output mirrors are 10 um fingers at 0.5 um, so code 7 gives 134.5 % or more of code 3 at every corner and the headroom is positive. Vdsat at ss_cold is 0.125 V, over the 0.1 V budget, because a larger mirror made the extracted transients four times slower.
     - ``dac`` at every corner; ``tests/test_dac_bench.py``; ``dac_vdsat`` in ``signoff/pending``
   * - R19
     - The trim does not centre the gain: an ff part is trimmed up, and trimmed flatness is worse than untrimmed at three corners.
     - major
     - The procedure keeps the codes within 0.2 dB of the flattest band that reaches the floor and takes the one nearest a 16.5 dB target, in a stated order among near ties. The tt part ships with 16.46 dB, and the trimmed gain at the tester is 16.47, 16.48 and 18.76 dB for tt, ss and ff parts. Trimmed flatness is still up to 0.33 dB worse than untrimmed at ss_hot, where the part is trimmed up by 1.9 dB.
     - procedure tests; ``trim`` at every corner; ``flatness_trim_change`` in ``signoff/pending``
   * - R20
     - The section model cut the rail, so it could not see the coupling between stages (0.35 dB gain error at ff_cold), and the planted shared-return fault was caught only through that blindness.
     - minor
     - The star of R16 leaves the stages coupled only through the bypassed ``vcc`` node, and the cascade of sections agrees with the whole amplifier within 0.01 dB across the band, so the sections stay two-ports. The fault is held to a row that measures what it breaks, the model's band agreement.
     - ``model`` at every corner; the fault's row ``model_band_agreement``

Review of the plan's changes after the drawn core
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - P1
     - A centring window on the three-point spread breaks the locked 0.5 dB regret, because lower codes bend the band between the table points.
     - blocker
     - The gain table carries 30 and 37 GHz and the typical bow of the band at code 333, and the 0.2 dB window is judged on the five predicted points. The regret is 0.14 dB at tt and 0.24 dB at ff_cold.
     - procedure tests; ``trim`` and ``model`` regret at every corner
   * - P2
     - Centring can't bring the input compression point to -17 dBm, because stage 2 takes most of the 1 dB.
     - major
     - In part. Stage 2 has a 50 ohm collector load instead of 110 ohm and 7 % more current, and the gain at 34 GHz and code 333 fell from 19.81 to 17.28 dB, so the input point rose from -22.41 to -20.08 dBm at tt. The plan's 1.4 times stage-2 current would take the DC power at ff_cold over the locked 32 mW. The ``compression`` bench prints each section's share of the 1 dB against a budget of 0.15, 0.5 and 0.35 dB.
     - ``compression`` at every corner; ``input_p1db_transistors`` out of reach with six recorded attempts
   * - P3
     - Nearest-first picks among codes far closer than the prediction error, and can take stage 1 below what the noise rows allow.
     - major
     - Codes within 0.1 dB of the nearest are ranked stage 3 highest, then stage 1 lowest but never below code 3, then stage 2 lowest down to code 3 and nearest 3 below it. A test takes an ss part 0.8 dB above its corner's readings and checks the pick against an independent search.
     - procedure tests

The stage-3 shunt feedback, the moved stage currents, the 50 ohm stage-2 load, the 130 ohm stage-1 stabilizer and the resized DAC mirrors follow these reviews and have had no independent review; they are listed as open in ``signoff/pending``.

Review of the margins, the supply star and the centring trim
------------------------------------------------------------

The supply star, the stage-3 shunt feedback, the 130 ohm stage-1 stabilizer, the 50 ohm stage-2 load, the moved stage currents, the DAC mirrors in 10 um fingers and the centring procedure were reviewed by a reviewer who had no part in them, and the planned repairs for its findings were reviewed again before any work (Q1 to Q3 below). The findings on the trim search, the DAC headroom and the bench harness (R23 to R25, Q4 and Q5) were built after the floorplan's, and the stage-3 DAC headroom stays open in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R21
     - The leads from the core pins to the coils were not in the netlist: ``x1`` and ``b2`` stand 170 um apart and were joined by a 0.05 nH coil alone. With the two interstage leads added, the flatness at code 333 rose from 0.22 to 0.39 dB to 0.73 to 1.32 dB.
     - major
     - A floorplan table beside the layout script places every coil against the pins it joins, and a script reads it with the drawn pins, prints every lead and fails on overlaps, crossings, leads over coils and missing pins. Every lead is a TopMetal2 line in its coil network, written with its length and coordinates, on one line model (``tm2_line``) that the supply star also uses. The coils and the interstage caps were sized again with the leads in place, and the trimmed flatness is 0.68 to 0.92 dB at the four corners.
     - ``layout/floorplan.py`` and ``tests/test_floorplan.py`` (a known length, overlaps, crossings, interleaved pins, a missing pin, the netlist's leads against the floorplan); ``trim``, ``stability``, ``stages`` and ``neutral`` at every corner; ``make crossings``
   * - R22
     - Each collector's 1 um Metal1 link carried the whole collector current, 4.7 to 8.4 times its rating, and Q3's emitter Metal2 carried 4.2 mA a side against 3.1 mA.
     - blocker
     - Each collector strip is tapped along its length by a Metal2 to Metal4 plate joined to a pillar 6 um long, the link is gone, and Metal3 and Metal4 run along each emitter strip. A DC solve of each path's own metal from the drawn GDS gives the worst ratio of current to rating over metal and vias, 0.53 to 0.65 at the four corners.
     - ``vias`` at every corner (``metal_current``, ``current_density``, ``via_current``); ``tests/test_via_current.py``
   * - R23
     - The model's exhaustive search shared the procedure's stage-1 floor, so its best of all 512 codes was the best of 320. A part whose band falls across the tester points (17.80, 17.45 and 17.05 dB) lost 0.288 dB of flatness to that floor alone.
     - minor
     - The search takes all 512 codes with the floor alone. The stage-1 floor became a reading threshold (Q5), so the falling part takes stage 1 to code 1 and lands 0.057 dB from the flattest code on the gain table, and a rising band lands 0.200 dB from it. The regret is 0.18, 0.09, 0.09 and 0.38 dB at tt, ss_hot, ss_cold and ff_cold.
     - ``model`` at every corner (``trim_against_search``); ``tests/test_procedure.py`` (the falling and the rising band); ``tests/test_model.py`` (a search whose best has stage 1 below code 3)
   * - R24
     - The stage-3 DAC output sat at the edge of saturation where ss parts ship, 48 uV over Vdsat at ss_cold and code 7.
     - minor
     - The output mirrors are 0.35 um long at 1.5 times their width, with the diode scaled to match (nine fingers against 69, 105 and 147). Stages 1 and 2 keep 40.6 and 34.6 mV at ss_cold and stage 3 keeps 18.2 mV, so its 30 mV row is open (Q4). The input compression point at each corner's held code is printed beside the default code's by ``make compression-held``.
     - ``dac`` for each stage at every corner; ``make compression-held`` (``compression/held.txt``)
   * - R25
     - Eight decks and the Python benches each carried the supply feed, the IREF source and the trim pins, the ``dac`` bench measured a copy of each stage's bias, a comment put the supply resonance at 1.6 GHz, and the Python packages were unpinned.
     - minor
     - One harness (``benches/harness.sp``) is included by every deck, the Python benches and the table generator. Each stage's bias is one block (``stage_bias``), and its sizes for each stage are written once, in ``stage1_bias`` to ``stage3_bias`` beside it, which the core instances and the ``dac`` bench loads with its RF device. The ``power`` bench prints the supply resonance, 0.98 to 1.10 GHz at the four corners (code 777, extracted), and the comment says so. ``requirements.txt`` pins every package that CI installs.
     - every bench at tt; ``tests/test_dac_bench.py``
   * - Q1
     - With every coil below the core, coil paths whose pins interleave must cross (b1-nt1 with c1-vr1, x1-b2 with both, c2-vr2 with x2-b3, ``rfout`` inside c3-vr3), and a check of overlaps and missing pins alone passes such a drawing.
     - major
     - The branch resistor moved between the base and emitter pins of stage 1, so ``nt1`` stands beside ``b1`` with ``e1`` outside the pair, and its far end reaches the neutralization cap on TopMetal1 inside the core (25.5 um, modelled in ``neutral_coil``). The other interleavings stay as underpasses of the AC-grounded choke returns, with each crossing's 1.4 fF in the networks. Choke 1 stays in the first row, and the neutralization coil is the one in the second row.
     - the floorplan script's crossing and interleaving tests; ``trim``, ``stages``, ``stability``
   * - Q2
     - Moving ``x1`` next to ``b2`` would put about 93 pH of the ``c1`` net inside the core, where capacitance-only extraction can't see it.
     - major
     - The pins keep the stage pitch. Every coil keeps its lumped form and Q of 12, and every lead is a series line of its own. The series coil into ``b2`` shrank to 14 um, because its leads carry most of the interstage inductance.
     - ``trim`` at the held codes with the leads; ``coil``
   * - Q3
     - The current rating was applied at 105 C to ff_cold currents, while the metal of Q3 runs about 25 K over an 85 C ambient.
     - major
     - The ``vias`` bench runs at 85 C and 1.32 V with code 777 and the corner's process, reads each RF transistor's self-heating from its thermal node, and derates each path's ratings to that temperature by Black's law (n of 2, 0.9 eV, never above the 105 C rating). The metal runs at 94.9 to 107.7 C.
     - ``vias`` at every corner; ``tests/test_via_current.py`` (a known current and temperature)
   * - Q4
     - The 30 mV of DAC headroom does not close with the first fixes. At ss_cold only about 0.125 V stands across the stage-3 output device.
     - major
     - The review estimated about 31 mV for a 0.35 um device at 1.25 times the width. On the kit's model the saturation voltage flattens near 0.1 V at -40 C, and four mirrors gave 18.2 to 33 mV for stage 3 (Design failures, DAC output headroom at 0.35 um). The 0.2 um mirror that meets the row loses 9 to 10 % of every stage current at ss_cold, so 0.35 um at 1.5 times is built. The spans stay at 71.5 to 72.8 % and 134.6 to 137.5 % from ss_cold to ff_cold (``dac``, schematic).
     - ``dac`` for each stage at every corner, with the span rows
   * - Q5
     - A stage-1 floor that binds only where a part is slow or hot can't be read at the tester, whose 1.2 V and 27 C give ss_hot and ss_cold parts the same readings.
     - minor
     - Stage 1 stays at code 3 or above when the predicted minimum gain at code 333 is under 16.5 dB (``STAGE1_THRESHOLD_DB``). The ss corner reads 14.8 dB there and tt 16.9 dB (``trim`` tester readings at code 333, extracted). An ss part 1.4 dB above its corner (16.64, 16.40 and 16.14 dB) gets 337, where it would get 077 with no threshold, and stays 0.072 dB from the flattest code on the gain table. At ss_hot, 337 gives 6.31 dB of noise figure, as code 333 does (6.29 dB), where 077 would give 6.77 dB (the ``trim`` bench's ss_hot deck run again at those codes, extracted). The specification's 7 dB holds, and the plan's 6.0 dB is missed as it is at code 333, which ``signoff/pending`` lists.
     - ``tests/test_procedure.py`` (the slow part, the threshold); ``trim`` at every corner (``stage1_lowest_code``)

The review raised one case that a run refuted: centring was expected to cut linearity on fast parts, which ship at lower stage-2 and stage-3 codes. At the held codes (507, 477, 477 and 407) the whole amplifier gives -20.17, -18.94, -21.37 and -21.94 dBm at tt, ss_hot, ss_cold and ff_cold, against -20.55, -19.25, -22.15 and -22.60 dBm at code 333 (``make compression-held`` and ``compression``, extracted). The fast part gains 0.66 dB, and centring gains 0.31 to 0.78 dB at every corner.

The floorplan's own choices (the choke returns as underpasses, the neutralization coil in a second row and the branch resistor's run inside the core) follow this review and have had no independent review; they are listed as open in ``signoff/pending``.

Findings after the reviews
--------------------------

The case below came from a run of the trim flow on mismatch samples, not from a review.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - M1
     - Verify rejected 10 of 48 good typical mismatch parts, its 0.25 dB tolerance ignoring each part's own stage steps.
     - major
     - 0.1 dB plus three sigmas of each stage's step spread, from the gain table.
     - ``trim_verify_mismatch``; ``tests/test_procedure.py``
