A long output mirror in the OTA cost 7 degrees
==============================================

Lengthening the folded cascode's top mirror (M7, M8) from 6 x 1 um to 12 x 4 um for 1/f noise and offset lowered the 0 pF margin at ff_hot from 53 to 46 deg (loop bench, schematic).

Cause: the mirror's gates sit on ``nd1``, and four times the gate area moved the mirror's pole down towards the crossover. It bought only 0.3 pA of noise.

Fix: M7 and M8 are back at 6 x 1 um. Cm2 was reduced from 0.3 to 0.1 pF at the same time, which raised the 0 pF margin at ff_hot to 60 deg (signoff run, schematic; 58 deg with the later, larger input pair). The OTA's noise was cut instead by making the sinks M3 and M4 long (20.8 x 12 um), which lowered their gm and their 1/f noise: the noise row went from 30.1 to 24.0 pA at tt.
