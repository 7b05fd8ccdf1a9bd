Devices out of saturation with the coefficient restored
=======================================================

The margin bench (``signoff sim signoff/davrin.toml margin`` at each corner, core extracted, the other blocks from their schematics, res_xhigh_po's coefficient restored) misses its 50 mV at every corner.

================== ======================== ======================== ======================== =========================
Condition          tt                       ss_cold                  ff_hot                   ff_hot, 1.7 V
================== ======================== ======================== ======================== =========================
dark               68.0 mV, davrin_ota M3   35.9 mV, davrin_bias MC2 -11.1 mV, davrin_ota M4  -65.6 mV, davrin_bias MC2
vout at 1.45 V     68.0 mV, davrin_ota M3   36.0 mV, davrin_bias MC2 -11.1 mV, davrin_ota M4  -65.6 mV, davrin_bias MC2
input clamp active -255.3 mV, davrin_ota M4 -159.6 mV, davrin_ota M4 -363.8 mV, davrin_ota M4 -361.0 mV, davrin_ota M4
================== ======================== ======================== ======================== =========================

Cause: in the dark and at the top, these are the two slips of DR33. The folding nodes follow ratios of res_xhigh_po while the sinks' sources follow res_high_po, so at 85 C the sinks M3 and M4 lose their room (-9.3 and -11.1 mV at ff_hot). MC2, the cascode over MB2 in the beta multiplier, runs out of room as the supply falls (69.5 mV at tt and 1.8 V, -18.5 mV at tt and 1.7 V, -65.6 mV at ff_hot and 1.7 V).

With the clamp active, iin is held at 0.06 to 0.16 V, about 0.2 V below vref, so M1 takes the whole tail current and M2 is off. M1 gives f1 more current than M3 sinks, and M5 can only bring current into f1, so f1 rises to the tail (0.831 V against 0.845 V at ff_hot) and M1 goes into triode (-187 mV at ff_hot). The mirror M7 to M10 then has no input current, nothing pulls out1 up, and M4 pulls out1 down to f2 (both at 0.220 V at ff_hot), with 59 mV across M4 against its Vdsat of about 0.42 V. M9 is in triode there too at tt and ff_hot (-45 and -49 mV), and M5 at ss_cold (-10 mV).

Fix: not made yet. The sinks need the same resistor kind on both tracks or a smaller drop, and MC2 more room at 1.7 V (DR33). With the clamp active, f1 and out1 need something that holds them, for example sinks that take the whole tail current, or a clamp on out1. The rows margin and margin_low_supply stand in signoff/pending with these figures. The clamp's replica diode MB12 is not judged in the dark or at the top, because MDET takes its current in normal operation (-42.9 mV at tt), and it is judged with the clamp active (561.7 mV at tt).
