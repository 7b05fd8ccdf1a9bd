The fb switch leaked into vref at 1.7 V
=======================================

With the range off, the linearity bench at ff_hot and 1.7 V (``signoff sim signoff/davrin.toml linearity --corner ff_hot --at vdd=1.7``) read 1.57 % against 0.1 %. vref rose by 2.8 mV as vout passed 1.3 V.

Cause: the PMOS of the series device on fb's side was low-Vt, 16/0.35 um. At 1.7 V its gate is only 0.25 V above fb at the top of the range, and at 85 C it leaked into the T's middle node, whose shunt passes the current on to vref, behind its 33 MOhm filter. On its own at fb = 1.45 V it leaked 6.3 nA. A regular-Vt PMOS leaked 3.9 pA but left a gap near 1.1 V at ss_cold, where neither half of the switch conducted (131 kOhm).

Fix: that PMOS is low-Vt but long, 40/1.5 um, which leaks 9.5 pA at fb = 1.45 V, ff_hot and 1.7 V, and both NMOS halves are 16/0.15 um. The switch's resistance at ss_cold is at most 2.9 kOhm (at 0.98 V) and 0.13 kOhm at the dark level, and the linearity reads 0.027 %.
