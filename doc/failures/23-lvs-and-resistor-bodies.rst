LVS passed with Rf's well on vss
================================

The planted layout fault that ties the ring of Rf's n-well to vss was first aimed at LVS, and ``signoff run signoff/davrin_core.toml`` reported that no item of lvs went from pass to fail. The extracted netlist had every Rf segment's body on vss.

Cause: signoff's LVS leaves out the body terminals of resistors, so the well under Rf may sit on any net without a difference. The well tie is what makes Rf a resistor with its own capacitance across it rather than a delay line, and only a simulation of the extracted core sees it.

Fix: the fault is aimed at the pm row, which the extracted loop holds at every corner. With the well on vss the margin at 30 pF fell to 43.0 deg at tt (``signoff sim`` on a patched copy) and 41.7 deg at ff_hot (the fault's run in ``signoff run``), both extracted, against 56.1 and 54.1 deg with the well on fb. A change that adds much margin at 30 pF could hide this fault, so the fault's run must be read again after the circuit is retuned.
