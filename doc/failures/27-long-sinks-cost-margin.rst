Long degenerated sinks cost 3 degrees
=====================================

Degenerated sinks of 13 x 1.7/20 um lowered the 0 pF margin at tt from 59.1 to 56.3 deg and at ff_hot from 58.3 to 54.0 deg (loop bench, scratch runs of the signoff decks, schematic). Raising the folding nodes alone had raised it to 60.9 deg.

Cause: the large gate area of the long sinks over their degeneration resistors. A 30 um MIM on the sinks' gate node did not help, and with no degeneration the same sinks read 60.4 deg.

Fix: the sinks are 13 x 0.85/10 um, the same W/L at half the length, which read 59.8 deg at tt. Their 1/f noise rose by less than a picoampere.
