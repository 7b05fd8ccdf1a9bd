The Miller switch's shunt on vref
=================================

With the range off, the 10 MOhm loop bench at tt (``signoff sim signoff/davrin.toml loop --corner tt``, core extracted) gave no figure at any input capacitance. Its post refused a loop phase of 166 deg at 0.1 Hz, which is positive feedback.

Cause: the middle node of the Miller capacitor's T-switch was held at vref. The loop bench breaks only the main loop, so a second path stayed closed around the open-loop amplifier: vout, the extra Miller capacitor, its floating plate, the off series device, the shunt and vref, which sits behind 33 MOhm and is the OTA's non-inverting input. A leak of about 1e-15 S through the off device is enough, because the amplifier's gain at 0.1 Hz is about 1e8. With the main loop closed the same path is harmless, but the bench reads it. Removing the Miller capacitors, or the series device on their plate, gave the old figures again.

Fix: the Miller T-switch's middle node is held at vss. A leak from out1 to vss only loads the OTA's output node, and no longer reaches vref. The range's own T-switch keeps its shunt on vref, because its leak enters the feedback side of the break. The loop bench then read 61.3, 69.3, 69.0 and 57.6 deg at 0, 3, 10 and 30 pF, as before the range.
