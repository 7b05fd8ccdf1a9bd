Overload at ff_hot leaks into vref through the range
=====================================================

With the range present and off, the overload bench at ff_hot (``signoff run signoff/davrin.toml``, core extracted) gave no figure: vout's dark level was 0.365 V before the 1 uA overload and 0.421 V at the end of the run. vref itself had risen from 0.363 to 0.437 V during the overload.

Cause: the overload rails vout at 1.9 V, and fb follows it. The range's fb-side PMOS (pfet_01v8_lvt, 40/1.5 um) is held off with its gate at vdd, so with fb at vdd it sits at Vgs = 0. A DC run of the range alone at ff_hot, with fb at 1.9 V and the T's middle node on 0.40 V, gave 29.5 nA through it into the middle node, which the shunt holds on vref, behind vref's 33 MOhm and 60 pF filter. Up to the 1.45 V top of the range the same device leaks 9.5 pA, so only an overload shows it.

A regular-Vt PMOS of the same size leaks 24 pA, but at ss_cold it raises R2 + Ron by about 11 kOhm at 0.98 V, against the 5 kOhm of DR25, so the device stays.

Fix: the shunt holds the T's middle node on vraw, vref's unfiltered source in davrin_bias, which is now a port of the bias and of the range. An overload's leak then moves vraw by about 2 mV and stays out of the 33 MOhm filter, and the off device on R2's side still has the reference on both sides. The overload bench at ff_hot then gave 16.3 us of recovery and two excursions at 30 pF, and noise at tt stayed at 15.3 pA.
