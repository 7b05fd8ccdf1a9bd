Start-up left iin above vref
============================

A filter on the tail source's gate (1.1 MOhm of long NMOS on vdd and 6.5 pF to vdd) and, in a second attempt, 13 pF from vbp to vdd each gave the supply rejection at 150 kHz the 3 dB that it lacked, but start-up after the 10 us ramp then took 192 us and 164 us at ss_cold (startup bench on the schematic), against the row's 100 us. Even without either, the standard-Vt pair had moved start-up at ss_cold from 47 to 86 us.

Cause: the capacitance that either adds between vbp and vdd drags vbp up with the ramp, and the start-up's kick then pulls it below its final level. The bias current overshoots about twice, vraw and the bypassed vref with it, and the loop takes iin up to 0.44 V. When vref falls back, iin can only follow through Rf, with vout at vss: 115 us for 10 pF at ss_cold. The standard-Vt pair adds to it, because its gate to its tail well couples the tail's rise at power-up into iin. A weaker kick (0.42/8 um) made ff_hot take 564 us.

Fix: an upper input clamp. When iin rises above vref the pair steers to M2, and f2 climbs from about 0.4 V to 1.4 V. A thick-oxide NMOS (MUS, 1/4 um) from iin to the sink's source s4, with its gate on f2, then pulls iin down; in operation its gate sits 0.3 V under the source side's reach. With it, 13 pF from vbp to vdd (MCB) stays, the tail filter goes, and start-up takes 68 us at ss_cold and 60 us at tt (startup bench on the schematic).
