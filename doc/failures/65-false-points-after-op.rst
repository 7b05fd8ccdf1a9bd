The small-signal benches found their operating point in a false state
======================================================================

With the input pair on its tail well, the noise bench at tt printed 890 pA and a Johnson floor of 1.4 pA, and the loop bench in the 1 MOhm range at tt gave no figure: its operating point had iin at 1048 V, one of res_xhigh_po's false states, which the bench's own check refused. Other runs of the same decks passed. The noise bench's op.dat had shown a working state, because the deck's ``op`` and the ``noise`` analysis after it each solve the operating point again, and only the first converged where it should.

Cause: plain Newton failed from the nodesets, and source stepping or gmin stepping then ended in a state that depended on where the previous analysis had left the circuit. More nodesets (the tail, out1, out2, the bias lines) moved the failure from one corner to another. ngspice's own transient operating point (``optran``) gave the right state with a 500 us run and a false one with a 200 us run.

Fix: each small-signal bench (ac, loop, noise, psrr and their range and TC copies, the core's loop and the model's block runs) now powers the circuit up in a transient first and writes its settled node voltages with ``wrnodev``. benches/tc_run.py checks that every node lies within 1 V of the rails and that vout has come to rest, and gives them to the bench's own deck as nodesets, from which Newton converges in a few iterations. Each analysis after the first starts from the deck again (``reset``), so that it takes the same path. The seeded runs take about 5 s more each.
