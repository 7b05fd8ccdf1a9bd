An open well tie passed LVS
===========================

With the one contact from Rf's well ring to ``fb`` left out of layout/davrin_core.tcl, ``signoff run signoff/davrin_core.toml --only drc,lvs`` passed on the patched copy, and the extracted netlist had all 16 segments and both dummies on ``well_n0_265_15_735``, a net of their own. The planted fault with the well on vss was caught only by the loop margin at ff_hot and 30 pF, about 1 deg inside the pm row's limit.

Cause: signoff's LVS merges the segments into one resistor and compares no resistor body, so neither a floating well nor one on the wrong net shows there, and a retune that adds margin at 30 pF would hide both from the loop too.

Fix: benches/bodies.py compares every body and Rf's chain in the extracted netlist with the schematic, run as the bench ``bodies`` with the row resistor_bodies (at most 0 faults). It finds 0 faults on the committed core, 16 with the well on vss and 18 with the tie open. Both layout faults are aimed at that row, and the pending row lvs_resistor_bodies says what signoff leaves out.
