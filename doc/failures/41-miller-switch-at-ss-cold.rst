Regular-Vt Miller switches at ss_cold
=====================================

The first loop_range run at ss_cold (``signoff sim signoff/davrin.toml loop_range --corner ss_cold``, core extracted) gave 11.5 deg at 0 pF, with the crossover at 3.2 MHz against 1.07 MHz at tt.

Cause: the Miller capacitor's switches were regular-Vt devices. out1 sits at 0.96 V at ss_cold, so at 1.7 V and -40 C the NMOS has 0.74 V of gate drive against a threshold raised by its body, and the PMOS 0.96 V against a threshold near 1 V. Neither conducted, the extra Miller capacitance was not connected, and ft stayed high.

Fix: the Miller switches are low-Vt (NMOS 4/0.15 um, PMOS 8/0.35 um), which read 61.9 to 66.9 deg at ss_cold. Their middle node sits at vss when the range is off (note 40), so the off NMOS leaks from out1 at zero gate drive. At ff_hot this is 0.58 nA, which the loop removes with 7 uV at the input.
