A coarse time step invented a 9 mV ringing
==========================================

With a 1 us largest step, the startup bench (signoff sim at tt, schematic) showed ``vout`` swinging by 9 mV around its final value with a period near 60 us, long after vref had settled, and reported 139 us.

Cause: integration error. The same deck with a 0.2 us largest step showed a smooth approach and 48 us.

Fix: every transient bench now limits the step to 0.2 us. The runs stay well under a minute.
