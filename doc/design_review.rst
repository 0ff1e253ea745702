Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the specification, the plan, the locked limits and the kit. They worked by hand from the model cards, so their figures are estimates. A second review of the plan and the specification followed, again by reading only. Each finding that held is listed below with the fix and the run that now covers it.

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
     - The highest-minimum code is returned and flagged. Non-finite readings are refused. The exhaustive search will use the same floor.
     - ``tests/test_procedure.py``
   * - R7
     - Compression transients in the ``model`` bench would put CI near 30 minutes.
     - major
     - IP1dB has its own ``compression`` bench.
     - CI run time printed by ``.ci/run`` (``model`` and ``compression`` are not built yet)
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
     - A series rppd in the neutralization branch damps the band below 30 GHz where the coil over-cancels Cbc. This is a change to the plan and has not had an independent review.
     - ``neutral``; listed as open in ``signoff/pending``
   * - N2
     - Below the band the output is nearly lossless, so mu tends to 1/\|S22\| and read 1.009 at ff_cold and 1 GHz during sizing.
     - minor
     - A 1 kohm rppd from rfout to ground inside the core. This is a change to the plan and has not had an independent review.
     - ``stability`` at codes 000 and 777; listed as open in ``signoff/pending``
