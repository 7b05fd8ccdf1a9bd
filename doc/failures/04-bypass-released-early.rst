The vref bypass let go during the output's recovery
===================================================

After the fix for the vref settling, the startup row still read 199 us at tt (signoff run, schematic).

Cause: at power-up ``vout`` rails while Rf charges the photodiode, and its return to vref disturbs the shared PMOS bias. The timer released the bypass at about 33 us, in the middle of that recovery, and the filter captured an 8.6 mV error.

Fix: the timer capacitor CT grew from 3.3 to 5 pF, so the bypass is held for about 50 us, past the recovery. The startup row then read 48 us at tt and 47 us at ss_cold (signoff run, schematic), and 41 and 42 us with the larger input pair.
