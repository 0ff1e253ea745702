Input 1 dB compression, attempt 5
=================================

Circuit: the core of attempt 6 with Q3 back at its first current, 5.77 mA at tt (DAC output fingers scaled by 1.099 in an edited copy of the extracted netlist).

Run: the ``compression`` bench's whole-amplifier deck at tt, code 333, run by hand on that copy, and the ``power`` deck at ff_cold and code 777 on the same copy.

Result: -19.93 dBm with 17.37 dB of gain at 34 GHz, 0.17 dB better than attempt 6, for 32.18 mW at ff_cold, over the locked 32 mW. Q3's current is not what limits the input point; stage 2 takes 0.55 dB of the 1 dB.
