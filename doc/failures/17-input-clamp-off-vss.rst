The input clamp worked from vss, not from vref
==============================================

During the 1 uA overload of the overload bench, the first circuit held ``iin`` at -0.22 V, 0.52 V below vref, and recovery took 45.1 us at ss_cold (signoff run, schematic), most of it Rf recharging 10 pF from there.

Cause: MCL was a source follower from vdd whose gate sat at a replica's Vgs above vss, so it began to conduct only when ``iin`` fell below 0 V. Its gate cannot simply be raised. A follower's current falls by only a decade for each 71 mV of source voltage at 85 C, so a gate that passes 0.85 uA at 0.14 V also passes 3.3 nA at vref (ngspice at ff_hot, MCL's gate held at its overload level). That is about 30 mV at the output and 7 pA of shot noise in the band.

Fix: MCL now has a gate that is off in normal operation. MDET in the OTA, driven by ``out1``, holds ``vcl`` at 30 mV while the amplifier is linear, and lets go once ``out1`` falls to its rail, which happens only on an overload. MB11, a unit source, then drives the replica MB12, whose source sits on RCL (0.1 V, a third of vref, since both come from the unit current and res_xhigh_po). MCL is two fingers of MB12 at about twice its current, so it holds ``iin`` near the replica's source. Over the corners ``iin`` is held 169 to 210 mV below vref and the recovery takes 15.2 to 24.0 us (overload bench, signoff sim, schematic). With its gate at 30 mV, MCL's channel passes 0.08 fA at ff_hot. Its junction on ``iin`` passed 1.4 pA with the source on ``iin``. ``iin`` is now on the shared middle diffusion of the two fingers, which halves that to 0.7 pA.
