Slips in the benches
====================

Four bench slips gave wrong figures on a sound circuit. Each was found on the first run of its bench (signoff sim or signoff run, schematic).

- The square bench read 5.0 MOhm. Its PULSE source, with rise plus fall equal to the period and no width, made a sawtooth with a flat top, so one half-period carried no current. The drive is now a repeating PWL triangle.
- The function row read 2.5% at ff_hot. The network's resistance was taken as V/I at 30 nA, and at 85 C the well's leakage of about 0.7 nA flows through Rf in that reading. It is now the slope between 20 and 40 nA.
- The loop bench refused every run, because its check for negative feedback expected a phase near zero at 1 kHz, where a loop with its dominant pole far below already sits near -90 deg. The sweep now starts at 0.1 Hz, and only a start in the upper half plane is refused.
- The TC runner's correction factor used ``**`` with a negative base, which ngspice leaves undefined, and put the corner's cin before the deck's default, which then won. The factor is written out as a product, and the corner's parameters come last.
