Input 1 dB compression, attempt 6
=================================

Circuit: stage 2 with a 50 ohm collector load instead of 110 ohm and 4.37 mA instead of 4.09 mA, stage 3 with an 800 ohm shunt feedback resistor in place of its base load, Q1 at 4.0 mA and Q3 at 5.26 mA at tt, the coils and coupling caps resized for flatness. The gain at 34 GHz and code 333 fell from 19.81 to 17.28 dB.

Run: ``compression`` at tt on the extracted core, code 333.

Result: -20.10 dBm, up from -22.41 dBm, and -20.08 dBm in the sign-off run after the deck took its fundamentals from its own Hann-weighted transform. The section model gives stage 1 0.20 dB, stage 2 0.55 dB and stage 3 0.27 dB of the 1 dB. The plan's 1.4 times stage-2 current does not fit under the locked 32 mW at ff_cold (attempt 4), and a lower gain at code 333 would take the trimmed ss part further from its default code, where the additive trim prediction already misses by 0.3 dB.
