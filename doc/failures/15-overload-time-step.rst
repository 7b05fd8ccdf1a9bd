A 0.2 us step rang after the overload
=====================================

With the input clamp of note 17 in place, the overload deck at ff_hot (ngspice on the schematic, 0.2 us largest step) showed ``vout`` ringing near 330 kHz for about 30 us after the release, 8.5 mV below its dark level at first, and the recovery read 18.8 us.

Cause: integration error again, as in note 05. At 0.1 us the dip was 3.7 mV, and at 0.05 and 0.025 us it was a smooth 2.5 mV with 14.9 us of recovery. The loop has 67.7 deg of margin at 10 pF and ff_hot (loop bench, signoff sim, schematic), which leaves no room for a ring that lasts ten periods.

Fix: the overload bench limits its step to 0.05 us. A run takes about 13 s. The bench's ring figures depend on this, since a numerical ring would count as a real one.
