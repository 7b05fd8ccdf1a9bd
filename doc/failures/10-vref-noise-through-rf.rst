vref noise reached the input through Rf
=======================================

The first quieter filter, 33 MOhm and 40 pF with the old beta-multiplier devices, still left 4.2 pA of vref noise at tt (noise bench at tt, schematic, against the same deck with vref held by a 1 F capacitor). We had expected under 3 pA from the rule that vref noise reaches the input as en 2 pi f Ct.

Cause: that rule holds only above about 1.4 kHz. Below it, vref noise reaches the input as en / Rf, which is larger than en 2 pi f Ct for Ct near 11 pF. The band starts at 100 Hz, where the 1/f noise of MB1 (5 x 1 um) at vraw was 4.9 uV/rtHz, and a filter pole near 120 Hz passes most of it.

Fix: MB1 and MB2 are 4 um long at the same W/L, so their 1/f noise at vraw fell by four, and CFIL grew to 60 pF (pole at 81 Hz). The vref share is now 2.2 pA at tt, 1.5 pA at ss_cold and 3.1 pA at ff_hot (same method), of which about 1.1 pA at tt is RFIL's own Johnson noise.
