Dunkar receive gain block
=========================

Dunkar is a receive gain block for the front end of a 26.5 to 40 GHz radar sensor, built as a hard macro in IHP SG13G2. It has at least 10 dB of flat gain across the whole band from three cascaded common-emitter npn13G2 stages. The first stage is neutralized by a coil and a cap_cmim from base to collector, and the interstage and output matches are staggered across the band. Each stage is biased from a 10 uA reference through its own 3-bit current-steering DAC, and a production procedure sets the nine trim bits from three gain readings, then verifies the code on the tester.

The block is delivered as the drawn core (``dunkar_core``, 564 by 265 um) and five coil networks that the integrator draws beside it on TopMetal2. Every figure in this manual is marked with the netlist that produced it: *extracted* is the Magic extraction of the drawn core (capacitance only) with the coil networks from their SPICE models, *schematic* is the hand-written core netlist with the same coil networks, and *model* is the Python cascade of section two-ports described under Behavioural model.

::

           IREF          TRIM1[2:0]       TRIM2[2:0]       TRIM3[2:0]
             |               |                |                |
         bias_ref -----> trim_dac 1 -----> trim_dac 2 -----> trim_dac 3
                             |                |                |
   RFIN -> input match -> Q1 + Lneut -> interstage 1 -> Q2 -> interstage 2 -> Q3 -> output match -> RFOUT
                             |                |                |
                            vr1              vr2              vr3
                             |                |                |
                             +------------- VCC ---------------+

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 14 12 56

   * - Port
     - Core pin
     - Direction
     - Description
   * - RFIN
     - ``rfin``
     - input
     - 50 ohm RF input, DC-blocked inside the core by 4 pF; the input shunt coil from this pin to ground is its DC path
   * - RFOUT
     - ``rfout``
     - output
     - 50 ohm RF output, DC-blocked inside the core, with a 1 kohm bleed to ground
   * - VCC
     - ``vcc``
     - supply
     - 1.08 to 1.32 V, 20 pF of bypass inside the core; the pin stands on the upper edge above ``vr2``
   * - GND
     - ``gnd``
     - ground
     - emitters, substrate and RF ground
   * - IREF
     - ``iref``
     - input
     - 10 uA sourced into the pin, which sits below 0.42 V
   * - TRIM1[2:0] to TRIM3[2:0]
     - ``t1b0`` to ``t3b2``
     - input
     - static stage codes at CMOS levels of VCC, bit 0 the LSB, default 011
   * - coil pins
     - ``in1 b1 nt1 c1 x1 b2 c2 x2 b3 c3 e1 e2 e3``
     - analog
     - ends of the coil networks, on TopMetal2 at the core's lower edge
   * - choke returns
     - ``vr1 vr2 vr3``
     - supply
     - the return of each stage's choke, each with a 2 pF bypass and a 3.3 ohm, 5 pF damper beside it

A full code is written as three stage digits, stage 1 first, so the default is 333 and the extremes are 000 and 777. A stage code sets the stage's reference current to 70 % (code 0) to 140 % (code 7) of nominal in steps of 10 %.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Parameter
     - Value
     - Note
   * - supply
     - 1.08 to 1.32 V
     - fed through the pad and its wire (0.5 ohm, 0.5 nH in every bench)
   * - temperature
     - -40 to 85 C
     -
   * - reference current
     - 10 uA
     - sourced into IREF; the benches give the source 1 Mohm of output resistance
   * - source and load
     - 50 ohm
     -
   * - stage currents at code 333
     - 4.04, 4.40 and 5.30 mA
     - tt, ``dac`` bench, each stage's own bias block with its RF device, schematic
   * - DC power at code 777
     - 25.2 mW
     - tt, ``power`` bench, extracted

The sign-off corners are tt (typical, 1.2 V, 27 C), ss_hot (slow, 1.08 V, 85 C), ss_cold (slow, 1.08 V, -40 C) and ff_cold (fast, 1.32 V, -40 C). The slow corners take the resistors, capacitors and HBTs at wcs, the fast corner at bcs.

Electrical characteristics
--------------------------

The table lists every row that sign-off holds the block to, with the value at each corner from the last ``signoff run signoff/dunkar.toml``. Bands are 26.5 to 40 GHz and flatness is the peak-to-peak \|S21\| there. The trimmed code is the one that the procedure picks from tester readings at the corner's process, 1.2 V and 27 C, held at the corner's own supply and temperature. Source names the netlist and the bench; an empty cell is a corner that the row does not cover.

.. include:: datasheet_figures.rst

The sign-off tool labels the extracted rows "on the schematic", because the coil networks have no layout; the core in them is the extraction. Figures that no row holds: the neutralized stage's MAG at 34 GHz and stage-1 code 3 is 10.65, 8.48, 10.20 and 13.13 dB at tt, ss_hot, ss_cold and ff_cold (``neutral``, extracted), and the tilt range of each stage over its eight codes, the gain change at 40 GHz less that at 26.5 GHz, is 0.75, 0.36 and 0.26 dB for stages 1, 2 and 3 in the typical-corner table.

Typical curves
--------------

The curves are drawn by ``make plots`` from ``signoff sim`` runs of the named benches at the four corners.

.. figure:: sparam_corners.png

   \|S21\|, \|S11\| and \|S22\| at code 333 (``sparam`` bench, extracted).

.. figure:: noise_corners.png

   Noise figure with a 50 ohm source at code 333 (``sparam`` bench, extracted).

.. figure:: compression_corners.png

   Gain change against available input power at 34 GHz and code 333: the whole amplifier (``compression`` bench, extracted) and the model (sections on the schematic).

.. figure:: codes_corners.png

   Model flatness of all 512 codes at the tester's conditions against their lowest gain at the table frequencies, with the floor, the procedure's code and the best code of the exhaustive search (``model`` bench, sections on the extracted core).

Gain trim
---------

The tester measures \|S21\| at 26.5, 33 and 40 GHz at code 333, at 1.2 V and 27 C. ``trim/procedure.py`` predicts every one of the 512 codes at 26.5, 30, 33, 37 and 40 GHz. The code-333 gain at 30 and 37 GHz is the straight line between the neighbouring readings plus the typical-corner bow of the band there, and each stage code adds its typical-corner gain change. Both come from ``trim/gain_table.csv``. Flatness is judged on the five points, because a lower code bends the band between the tester frequencies about three times faster than those frequencies show.

The procedure finds the flattest code whose predicted gains all reach the floor. Every code within 0.2 dB of its flatness (``WINDOW_DB``) is a candidate, and the candidate whose predicted minimum gain is nearest the target of 16.5 dB (``TARGET_DB``) is taken. Candidates within the prediction error of 0.1 dB of that gain are ranked by stage 3 highest, for output capacity. Next comes stage 1 lowest, so less gain is ahead of stage 2. Last comes stage 2 lowest down to code 3 and nearest 3 below it, because stage 2 takes most of the input compression. A part whose predicted minimum gain at code 333 is under 16.5 dB (``STAGE1_THRESHOLD_DB``) is taken as slow, and its stage 1 stays at code 3 or above, because Q1's current holds the noise figure at ss_hot. The ss corner reads 14.8 dB there and tt 16.9 dB (``trim`` tester readings at code 333, extracted). The tester runs at 1.2 V and 27 C, so it can't tell a hot part from a cold one, and the threshold reads the part's gain instead. A faster part may take stage 1 lower, which flattens a band that falls across the tester frequencies. The procedure prints the lowest stage-1 code that it allowed (``stage1_lowest_code``). When no candidate comes within 0.1 dB of the target, the nearest is taken and flagged (``target_reached = 0``). When no code reaches the floor, the code with the highest predicted minimum is taken and flagged (``below_floor = 1``). The command line, the ``trim`` bench and the model's search call the same rule. ``--target`` and ``--window`` change the target and the window for one run, and a target outside -20 to 40 dB or a window outside 0 to 0.2 dB exits with 2.

The target is the middle of the 16 to 17 dB planned for the trimmed gain at tt. The window is the 0.3 dB regret budget on flatness less the prediction error, because the window can cost its whole width. The floor is 16 dB (``FLOOR_DB``). It is the 13 dB that the design keeps at every corner plus the largest simulated drop from the tester's prediction to a corner's own supply and temperature (2.5 dB, ss process at ss_hot), rounded up to the 16 dB that the first circuit's 2.9 dB set, because the code is held after the tester.

The chosen code is then written and measured again at 26.5, 30, 33, 37 and 40 GHz, because a gain peak can fall between the table frequencies. The part passes when every verify reading reaches the floor, the five readings span 3 dB or less, and the readings at 26.5, 33 and 40 GHz agree with the prediction for the written code within its tolerance. A part's stage steps follow its own currents and devices, so with the kit's mismatch they differ from the table's. The spread rows of ``trim/gain_table.csv`` give that difference for each stage and frequency as a fraction of the step, one sigma over 96 typical mismatch samples: 8 to 14 % for stage 1, 6 to 11 % for stage 2 and 10 to 24 % for stage 3 (``make table``, extracted). The tolerance at each table frequency is 0.1 dB plus three times the spread of each stage's step to the written code, with the three stages added in line, because a part that reads low for its currents is trimmed up where the same currents make its steps larger. It is 0.1 dB at code 333 and 0.81, 0.62 and 0.80 dB at 507, the typical part's held code (``trim/procedure.py`` on that table). The tolerance allows tester readings that repeat within 0.1 dB, and the 48 typical mismatch samples of the ``trim_mismatch`` bench leave at least 0.12 dB of it unused (extracted). The verify prints each tolerance (``tolerance_26p5_db`` and so on).

For the corner parts, without mismatch, the prediction misses the readings at the table frequencies by 0.004 dB for the tt part, 0.14 dB for the ss part, which is trimmed up to 477, and 0.11 dB for the ff part (``trim``, extracted). With the kit's mismatch it misses them by up to 0.52 dB over 48 typical samples, 0.32 dB over 16 slow and 0.50 dB over 16 fast samples (``trim_mismatch``, extracted), and no sample fails the agreement. One of 48 typical parts fails verify, on a spread of 3.07 dB over the 3 dB allowed, and held at its code 467 it misses the flatness row (3.21 dB at one end of the supply and temperature range). One of 16 slow parts fails on the floor, at code 777, which the procedure already flags, and no fast part fails. One more typical part is flagged under the floor at code 777 but reads 16.14 dB at verify, passes, and meets every acceptance row at both ends.

A stuck trim pin shows as a disagreement of its step. It is seen on every part where the step exceeds the tolerance at the written code plus the tolerance at the code that the part runs at, and on a part whose own steps are the table's where it exceeds the tolerance at the written code alone. The table gives the share of the 512 codes at which each pin is seen, counted on the generated gain table by ``tests/test_procedure.py``.

.. list-table::
   :header-rows: 1
   :widths: 28 22 25 25

   * - Stuck pin
     - Step
     - Seen on every part
     - Seen where the part's steps are the table's
   * - bit 2 of stage 2
     - 1.18 to 1.85 dB
     - 96 % of codes
     - every code
   * - bit 2 of stage 1
     - 1.08 to 1.75 dB
     - 87 %
     - every code
   * - bit 1 of stages 1 and 2
     - 0.47 to 1.07 dB
     - 18 and 30 %
     - 70 and 83 %
   * - bit 0 of stages 1 and 2
     - 0.22 to 0.58 dB
     - 0 and 2 %
     - 20 and 34 %
   * - bit 2 of stage 3
     - 0.42 to 0.82 dB
     - 2 %
     - 48 %
   * - bits 0 and 1 of stage 3
     - 0.08 to 0.51 dB
     - never
     - 1 and 14 %

At code 333 the tolerance is the repeatability alone, and every pin but bit 0 of stage 3 is seen there. Far from code 333 the spread of the part's own steps hides the smaller steps, so at the typical part's held code 507 only bit 2 of stages 1 and 2 and bit 1 of stage 2 are seen on every part. A stuck pin that takes the gain further down than the part's margin over the floor still fails the floor check.

A test floor calls the procedure twice. Each readings file holds one ``frequency_ghz gain_db`` line per frequency, and both calls print ``name = value`` lines.

::

   python3 trim/procedure.py readings.txt
   python3 trim/procedure.py readings.txt --target 16.5 --window 0.2
   python3 trim/procedure.py readings.txt --code 337 --verify verify.txt

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Exit code
     - Meaning
   * - 0
     - a code is chosen, or the part passes verify (``verify_pass = 1``)
   * - 1
     - the part fails verify (``verify_pass = 0``), with a ``fail:`` line for each reason
   * - 2
     - a missing, duplicated, non-numeric, non-finite or out-of-range reading, a reading at another frequency, or a bad code, table or option; an ``error:`` line on stderr and no code or verdict

The ``trim`` bench runs the whole flow at each corner on the extracted core: the tester readings at code 333, the procedure, the verify readings of the chosen code at the tester's conditions, and then the held code at the corner's own supply and temperature.

.. list-table::
   :header-rows: 1
   :widths: 16 14 20 20 30

   * - Corner
     - Held code
     - Lowest verify reading
     - Verify spread
     - Largest disagreement with the prediction
   * - tt
     - 507
     - 16.54 dB
     - 0.88 dB
     - 0.00 dB
   * - ss_hot
     - 477
     - 16.41 dB
     - 0.78 dB
     - 0.14 dB
   * - ss_cold
     - 477
     - 16.41 dB
     - 0.78 dB
     - 0.14 dB
   * - ff_cold
     - 407
     - 18.15 dB
     - 1.45 dB
     - 0.11 dB

ss_hot and ss_cold share their tester conditions (slow process, 1.2 V, 27 C), so their tester and verify readings are the same.

The ``trim_mismatch`` bench runs the same flow on 48 samples of the typical part with the kit's mismatch, and on 16 slow and 16 fast samples, with the tester at 1.2 V and 27 C. It then holds each part at its code at 1.08 V and 85 C and at 1.32 V and -40 C against the acceptance rows. A typical part whose code reaches the floor and meets every acceptance row at both ends must pass verify (``trim_verify_mismatch``), and all 46 such parts do (extracted).

Behavioural model
-----------------

The model in ``model/`` cuts the amplifier at the two interstage coupling-cap pins (``x1`` and ``x2``) into three sections: the input match, stage 1 and its choke up to ``x1``, the interstage 1 series coil, stage 2 and its choke up to ``x2``, and the interstage 2 series coil, stage 3 and the output match. Each section is simulated between 50 ohm ports with the rest of the amplifier biased and terminated, at all eight codes of its own stage, so 24 ``.sp`` runs at a corner give every one of the 512 codes as a product of three ABCD matrices. The ``model`` bench does this at the corner's own supply and temperature and again at the tester's conditions, compares the model's gain at 34 GHz and code 333 with a run of the whole amplifier, and applies the procedure's rule to the model's gains at every point of the band at the tester's conditions. The best code is the flattest of all 512 codes that reaches the floor there, with no other restriction, and the regret is the model flatness of the procedure's code less that of the best code, so it shows what the procedure's window, target, ranking and stage-1 threshold cost.

.. list-table::
   :header-rows: 1
   :widths: 14 22 22 14 14 14

   * - Corner
     - Gain at 34 GHz, model
     - Gain at 34 GHz, transistors
     - Procedure's code
     - Search's best
     - Regret
   * - tt
     - 17.63 dB
     - 17.63 dB
     - 507
     - 777
     - 0.18 dB
   * - ss_hot
     - 12.51 dB
     - 12.50 dB
     - 477
     - 645
     - 0.08 dB
   * - ss_cold
     - 16.78 dB
     - 16.78 dB
     - 477
     - 645
     - 0.08 dB
   * - ff_cold
     - 23.28 dB
     - 23.27 dB
     - 407
     - 777
     - 0.28 dB

The figures come from the ``model`` bench with the sections on the extracted core. The model is within 0.004 dB of the whole amplifier at 34 GHz and within 0.022 dB at every point of the band at every corner, because the stages couple only weakly, through the bypassed ``vcc`` node at the hub of the supply star and the 1.4 fF of each lead crossing a choke return. The search's best code keeps stage 1 at code 6 or 7 at every corner, so the stage-1 threshold costs nothing there. The largest regret, 0.28 dB at ff_cold, is within the specification's 0.5 dB and the plan's 0.3 dB budget. The bench prints the flatness of every code at the corner's own supply and temperature and writes them, with each code's lowest gain and its figures at the tester's conditions, to ``codes.csv``.

For compression, the ``compression`` bench runs each section on the schematic with a single tone at 34 GHz and stepped power, between the source and load impedances that the rest of the chain presents to it at 34 GHz (a resistor in series with an inductor or capacitor), each level held until the output settles (``benches/stepped.py``, which steps ngspice in pipe mode). The model scales each section's S21 by its AM-AM ratio at the power delivered into it and solves the chain for the input 1 dB compression point. The same bench runs the whole amplifier on the extracted core for the transistor figure.

.. list-table::
   :header-rows: 1
   :widths: 14 22 22 14 28

   * - Corner
     - Input 1 dB point, transistors
     - Input 1 dB point, model
     - Difference
     - Share of stages 1, 2, 3 at the model's point
   * - tt
     - -20.55 dBm
     - -20.45 dBm
     - 0.10 dB
     - 0.22, 0.58, 0.23 dB
   * - ss_hot
     - -19.25 dBm
     - -18.97 dBm
     - 0.28 dB
     - 0.37, 0.51, 0.15 dB
   * - ss_cold
     - -22.15 dBm
     - -21.96 dBm
     - 0.20 dB
     - 0.22, 0.56, 0.25 dB
   * - ff_cold
     - -22.60 dBm
     - -22.89 dBm
     - 0.29 dB
     - 0.17, 0.62, 0.24 dB

Stage 2 still sets the compression point at every corner, with 0.51 to 0.62 dB of the 1 dB against its budget of 0.5 dB, stage 1 takes 0.17 to 0.37 dB against its 0.15 dB, and stage 3 stays inside its 0.35 dB. The model's sections are the schematic core, and its levels are held to 0.005 dB a chunk where the whole amplifier's are held to 0.003 dB; it reads 0.29 dB low at ff_cold, inside the 1 dB that ``model_p1db_agreement`` allows.

A part ships with its held code, not with 333. ``make compression-held`` runs the whole amplifier on the extracted core at each corner's held code with the same stepped sweep, and keeps its output in ``compression/held.txt``. It runs outside CI, because its sweeps took 9 to 25 minutes a corner beside a sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 30

   * - Corner
     - Held code
     - Input 1 dB point, held code
     - Input 1 dB point, code 333
   * - tt
     - 507
     - -20.17 dBm
     - -20.55 dBm
   * - ss_hot
     - 477
     - -18.94 dBm
     - -19.25 dBm
   * - ss_cold
     - 477
     - -21.37 dBm
     - -22.15 dBm
   * - ff_cold
     - 407
     - -21.94 dBm
     - -22.60 dBm

Centring raises the compression point by 0.31 to 0.78 dB at the held codes, which all take stage 3 to code 7 (``make compression-held`` against ``compression``, extracted).

Integration
-----------

The coil networks are lumped models of square TopMetal2 spirals, each with Q 12 at 35 GHz from its drawn size (outer edge, turns, trace width, 2 um spacing). The integrator draws them to these sizes at the places of the floorplan (``layout/floorplan.txt``) and joins them to the core pins with the TopMetal2 leads that the floorplan gives, 3 um wide. The leads are part of the design: each is a line in its network with its length, and the coils were sized with them in place.

.. list-table::
   :header-rows: 1
   :widths: 22 24 18 12 24

   * - Network
     - Coil, between pins
     - Outer, turns, width (um)
     - L (nH)
     - Self-resonance
   * - ``input_match``
     - shunt, ``rfin`` to ground
     - 80, 3, 2
     - 1.33
     - 60.5 GHz
   * -
     - series, ``in1`` to ``b1``
     - 41.89, 2, 4
     - 0.20
     - 218.2 GHz
   * - ``neutral_coil``
     - ``b1`` to ``nt1``
     - 82, 3, 3
     - 1.2
     - 61.8 GHz
   * - ``interstage1``
     - stage 1 choke, ``c1`` to ``vr1``
     - 27.89, 1, 4
     - 0.048
     - 552 GHz
   * -
     - series, ``x1`` to ``b2``
     - 14, 1, 4
     - 0.014
     - 1513 GHz
   * - ``interstage2``
     - stage 2 choke, ``c2`` to ``vr2``
     - 37.2, 2, 5
     - 0.13
     - 293.2 GHz
   * -
     - series, ``x2`` to ``b3``
     - 71.82, 2, 4
     - 0.50
     - 102.5 GHz
   * - ``output_match``
     - stage 3 choke, ``c3`` to ``vr3``
     - 48.23, 2, 5
     - 0.22
     - 190.7 GHz

The plan view below is drawn from the floorplan by ``layout/floorplan.py`` (``make doc/floorplan.png``). Every coil stands at least 10 um from the core and from every other coil, and every lead keeps 2 um from leads of other nets and 10 um from coils that it does not reach. The interstage leads are the longest, 99 um from ``x1`` and ``b2`` and 97 and 80 um from ``x2`` and ``b3``, and they carry most of the interstage inductance (about 0.13 nH between ``x1`` and ``b2``). The neutralization coil stands in a second row, 68 um below its pins. Three choke returns are crossed by another lead (``vr1`` by the ``x1`` lead, ``vr2`` by the ``x2`` lead, ``vr3`` by the way out from ``rfout``); each return passes under the crossing on TopMetal1, where it is AC-grounded by its bypass, and each crossing adds 1.4 fF, which the networks carry. The choke returns' leads carry the stage currents (8 mA at most), well inside TopMetal1's and TopMetal2's ratings.

.. image:: floorplan.png

Self-resonances come from the ``coil`` bench, which measures each coil without its leads. Each emitter pin (``e1``, ``e2``, ``e3``) must reach the ground plane through the floorplan's 9.5 um strap and a via stack, about 15 pH and 0.3 ohm in all, which the networks carry as an estimate.

The three choke returns are separate pins, each bypassed inside the core. The integrator feeds them from the ``vcc`` pin as a star of TopMetal2 runs 6 um wide over the core: one straight down to ``vr2`` and one each along the upper edge and then down to ``vr1`` and ``vr3``. The core keeps TopMetal2 clear along these runs. Its only TopMetal2 above the emitter straps is stage 3's feedback return, from x = 459 to 476 um and below y = 49 um. The star is part of the design, modelled in ``supply_rail`` on the leads' line model from the drawn pin positions, with each arm's partial inductance (0.24 nH to ``vr2``, 0.38 and 0.39 nH to ``vr1`` and ``vr3``) and the mutual inductance between the runs (a coupling of about 0.15 between neighbouring drops). The returns couple only through the bypassed ``vcc`` node, and a return joined to the wrong pin is the planted circuit fault. With the star at half and twice its drawn length every row of the specification holds but the 1 dB stretch of trimmed flatness at ff_cold (1.53 and 1.44 dB), the trimmed flatness is 0.81 to 1.53 dB and mu is at least 1.117 (``make crossings``, extracted). The supply pad and its wire are taken as 0.5 ohm and 0.5 nH. With the core's 20 pF of supply bypass, the star and the choke-return bypasses they resonate near 1.03 GHz, where the supply impedance peaks at 5.7 ohm and mu stays above 1 (``power``, tt, code 777, extracted).

RFIN and RFOUT expect 50 ohm at the core pins. No RF pad is in the benches, so a pad's capacitance and its wire come on top of the figures here; the integrator matches them out at the pad or simulates them with the block's S-parameters. ``make touchstone`` writes the two-port S-parameters of the extracted amplifier at code 333, 1 to 100 GHz, at each corner into ``build/touchstone/`` for the integrator's own simulation.

Limitations
-----------

- The input 1 dB compression point at 34 GHz is -20.55 dBm at tt (``compression``, extracted), against a target of -17 dBm; six recorded attempts did not reach it (``doc/attempts/``). Stage 2 takes most of the 1 dB, and more stage-2 current does not fit under the locked DC power at ff_cold. The specification's stretch of -15 dBm on the model is not met at any corner.
- The noise figure at 34 GHz meets 7 dB at every corner, and the plan's 6.0 dB at the trimmed code, but at ss_hot and code 333 it is 6.29 dB (``trim``, extracted). Q1 and the input network give 37 to 48 % of the output noise, where the plan asks 55 %.
- The supply star, the leads and the emitter returns are estimates from geometry (the star's runs and the leads from their drawn or planned lengths; 15 pH and 0.3 ohm a return). None of them is drawn, the extraction is capacitance only, and the mutual inductance between neighbouring leads and between coils is not modelled.
- The DAC's output PMOS has a Vdsat of 0.108 V at ss_cold (``dac``, schematic), over the 0.1 V budget, and the stage-3 output keeps 18.2 mV over it at code 7, under the plan's 30 mV. Stages 1 and 2 keep 40.6 and 34.6 mV, and the spans hold at every corner.
- A part of slow process with its passives at bcs reads at most 15.4 dB at the tester at code 777, under the 16 dB floor, so the procedure flags it and verify fails it, although it would ship with 16.71 dB (``make crossings``, ``trim``, extracted).
- The trimmed flatness is 1.46 dB at ff_cold (``trim``, extracted), over the specification's stretch of 1 dB, and no code is flatter than 1.15 dB at that corner's own supply and temperature (``model``, sections on the extracted core). The three crossing corners (1.20 to 1.62 dB) and the supply star at half and twice its length (1.53 and 1.44 dB at ff_cold) miss it too (``make crossings``, extracted).
- For the corner parts, without mismatch, the prediction misses the five verify readings of parts trimmed far from code 333 by up to 0.27 dB, because the gain table's stage steps are taken at tt and stage 1 tilts the band by 0.75 dB over its codes (``trim``, extracted). Over 48 typical mismatch samples it misses them by up to 0.98 dB, with the largest misses at 30 and 37 GHz, where the typical bow stands in for the part's own (``trim_mismatch``, tt, extracted).
