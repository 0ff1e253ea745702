Input 1 dB compression, attempt 2
=================================

Circuit: the core of attempt 1 with a load-line output match.

Run: the stage-3 choke swept from 0.15 to 0.5 nH and the output coupling cap from 100 to 400 fF, with the resistance seen at c3 at 34 GHz read from an AC run at tt on the extracted core.

Result: the resistance at c3 never rose above 37 ohm, and reached it only with \|S22\| at -3.5 dB. Q3's own output resistance through its Cbc is about 45 ohm and sits in parallel with the load, so no output match lifts the swing much.
