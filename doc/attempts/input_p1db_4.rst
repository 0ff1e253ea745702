Input 1 dB compression, attempt 4
=================================

Circuit: the core of attempt 6 with stage 2 at the plan's 1.4 times its first current, 5.96 mA at tt (DAC output fingers scaled by 1.36 in an edited copy of the extracted netlist), into the same 50 ohm collector load.

Run: the ``compression`` bench's whole-amplifier deck at tt, code 333, run by hand on that copy, and the ``power`` deck at tt and ff_cold and code 777 on the same copy.

Result: -20.17 dBm with 18.32 dB of gain at 34 GHz. The extra current raised the gain by 1.0 dB and the output compression point by about as much, so the input point did not move, and the DC power was 27.7 mW at tt and 34.4 mW at ff_cold, over the locked 32 mW. A lower stage-2 load that brings the gain back to 17.3 dB was not tried, because this current already breaks the DC power row.
