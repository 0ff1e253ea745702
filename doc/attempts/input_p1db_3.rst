Input 1 dB compression, attempt 3
=================================

Circuit: Q3 at Nx=6 and 1 mA per emitter, which halves its Cbc, with a 159 fF output cap and a 0.24 nH choke.

Run: ``p1db`` at tt on the extracted core, code 333.

Result: the load at c3 rose from 22.5 to 37.6 ohm and the output 1 dB point from -4.6 to -2.9 dBm, but the gain at 34 GHz rose to 19.1 dB, so the input point stayed at -21.0 dBm by hand and -21.2 dBm in a sign-off run. After the later rail-damper and coil changes, ``p1db`` at tt on the extracted core gives -20.98 dBm with 18.7 dB of gain. Taking that gain back out costs the 13 dB trimmed minimum at ss_hot. The remaining levers are more current in Q3, beyond the specification's 13 mA of stage current, or less gain at code 333 with more of it left to the trim.
