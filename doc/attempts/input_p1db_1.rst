Input 1 dB compression, attempt 1
=================================

Circuit: the first repaired amplifier on the first drawn core, Q3 at Nx=10 and 6 mA.

Run: a ``p1db`` deck run by hand at tt on the extracted core, code 333.

Result: about -21.1 dBm with 17.8 dB of gain at 34 GHz, against the target of -17 dBm. A transient probe of each collector showed that Q3 compresses first, so the output stage sets the figure.
