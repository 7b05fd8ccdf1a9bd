What signoff does not see in the drawn core
===========================================

The drawn core (davrin_core) goes through signoff's DRC, LVS and extraction, and every row of both configurations simulates the netlist that Magic extracts. Two properties of that netlist fall outside what signoff checks. Rf's well is not compared in LVS, and the extracted MIMs carry more capacitance than the kit's model gives them. Each has its own project check standing in for it and a 'tool:' row in signoff/pending (lvs_resistor_bodies and mim_overlap).

Resistor bodies and Rf's chain
------------------------------

signoff's LVS merges a series chain of resistors into one device, so Rf's 16 segments match the schematic as one resistor and their inner nodes r1 to r15 are never compared. It does not compare the body terminals of resistors either. With the contact that ties Rf's well ring to ``fb`` deleted, LVS still passed, and the extracted segments had their bodies on a floating net (``well_n0_265_15_735``). The planted fault that puts the well on vss used to be caught only by the pm row of the core run, at ff_hot and 30 pF, by about 1 deg.

The bench ``bodies`` in signoff/davrin_core.toml runs benches/bodies.py on the netlist that signoff simulates ($SIGNOFF_NETLIST) and on the schematic's netlist (build/xschem/davrin_core.spice). It prints the number of faults it finds, and the row resistor_bodies holds that to 0. Each fault is also printed as a ``note:`` line in the bench's log. A netlist that cannot be read or parsed fails the bench.

The script flattens the schematic with inner nets named as signoff names them (``xota/s3`` becomes ``xota_s3``). It then pairs every drawn resistor with a schematic resistor of the same model, a length within 1 % and the same two end nets. These count as faults:

- a body on another net than the schematic's, or on a net the schematic does not have (a floating well),
- a schematic resistor with no drawn counterpart, such as a missing segment,
- a drawn resistor that matches no schematic resistor, such as a segment from r3 to r5,
- a dummy (both ends on one net) whose body is on a net the schematic does not have,
- a net named at the core's own level that a resistor touches but the extraction lacks, such as a lost label on r5.

Rf's inner nodes are labelled in the layout, so its chain from ``iin`` through r1 to r15 to ``fb`` is compared segment by segment. The degeneration chain's inner nodes (``xota_d1`` to ``xota_d12``) come out unnamed, so for those resistors an unnamed extracted net may stand for any schematic net that the extraction lacks, and only their model, length, named ends and body are compared.

.. list-table::
   :header-rows: 1

   * - Layout
     - Faults found
     - DRC and LVS
   * - as committed
     - 0
     - pass
   * - rf_well_on_vss (ring tied to vss)
     - 16, every segment's body on vss
     - pass
   * - rf_well_open (ring's tie to fb left out)
     - 18, every segment's body and both dummies on ``well_n0_265_15_735``
     - pass

The faults are from ``signoff sim signoff/davrin_core.toml bodies`` on patched copies of the tree, and DRC and LVS from ``signoff run signoff/davrin_core.toml --only drc,lvs`` on the same copies. ``signoff run signoff/davrin_core.toml --only faults,spec`` reported both faults caught by resistor_bodies. scripts/fault_patches.py writes both patches from layout/davrin_core.tcl, so after a change to that script ``make fault-patches`` writes them again (tests/test_fault_patches.py fails until it has).

The MIM overlap
---------------

Magic's SKY130 technology puts the MIM's plane above every metal, so extraction adds the overlap of a MIM's metal4 top plate on its metal3 bottom plate to the wiring capacitance between the two plate nets, on top of the kit's model of the MIM itself. The rule is 84.03 aF/um2 (``defaultoverlap allm4 metal4 allm3 metal3`` in the default variant of the ngspice extract style in the kit's sky130A.tech). On a 26.38 um unit of Cc, whose model gives 1412 fF, that is 58.5 fF, so every MIM comes out about 4 % larger. For the 16 units of Cc it is 935.6 fF of the 1047.7 fF that Magic writes between ``nz`` and ``vss``.

``make mim-overlap`` (scripts/mim_overlap.py, outside CI) measures what that does to the extracted rows. It takes the netlist of ``signoff extract signoff/davrin_core.toml``, computes each plate pair's area from the W, L, MF and m of the schematic's MIMs, and takes that area times the rule out of the capacitor between the two plate nets. The sidewall part of the rule and the wiring stay in. A copy of signoff/davrin.toml under build/overlap points davrin_core's entry at the corrected netlist with ``extracted =``, and signoff matches that netlist with the schematic before it simulates it. The script runs the ac, loop, noise, ac_range and loop_range benches at every corner with the normal extraction, takes each row's worst corner (for each input capacitance where the row has several), and runs those corners again with the corrected netlist.

.. list-table::
   :header-rows: 1

   * - Capacitor
     - Plate nets
     - Plates
     - Extracted
     - Without the overlap
   * - Cw0
     - ``fb``, ``iin`` (Cfx)
     - 126.6 um2
     - 13.02 fF
     - 2.39 fF
   * - Cw34
     - ``iin``, ``vss`` (CIN)
     - 441 um2
     - 75.84 fF
     - 38.78 fF
   * - Cw78
     - ``nz``, ``vss`` (Cc)
     - 11134.5 um2
     - 1048.16 fF
     - 112.53 fF
   * - Cw88
     - ``out1``, ``vout`` (Cm1)
     - 400 um2
     - 35.91 fF
     - 2.30 fF

The table below is what ``make mim-overlap`` printed at commit 835bb3d, with davrin_core drawn and extracted (capacitance only) and the other blocks from their schematics, as in ``signoff run signoff/davrin.toml``. Peaking is 0 dB at every corner, so its row shows the first corner, tt.

==================  ==============  ============  =======  ========  ====
Row                 Where           With overlap  Without  Change    Unit
==================  ==============  ============  =======  ========  ====
bw                  ss_cold         66.23         68.12    +1.89     kHz
peaking             tt              0             0        +0        dB
pm                  ff_hot cin=0p   51.95         50.96    -0.993    deg
pm                  ff_hot cin=3p   66.2          65.7     -0.506    deg
pm                  ff_hot cin=10p  66.92         66.39    -0.525    deg
pm                  ff_hot cin=30p  54.57         53.95    -0.619    deg
pm_clearance        ff_hot cin=0p   33.62         33.33    -0.291    deg
pm_clearance        ff_hot cin=3p   21.99         21.7     -0.293    deg
pm_clearance        ff_hot cin=10p  14.57         14.35    -0.213    deg
pm_clearance        ff_hot cin=30p  9.235         9.112    -0.123    deg
noise               ff_hot          16.41         16.37    -0.0331   pA
noise_vref          ff_hot          3.927         3.928    +0.00093  pA
bw_range            ss_cold         67.66         67.14    -0.524    kHz
peaking_range       tt              0             0        +0        dB
pm_range            ff_hot cin=0p   52.78         52.5     -0.28     deg
pm_range            ff_hot cin=3p   57.92         57.69    -0.221    deg
pm_range            ff_hot cin=10p  62.52         62.33    -0.195    deg
pm_range            ff_hot cin=30p  58.55         58.33    -0.216    deg
pm_range_clearance  ff_hot cin=0p   53.22         53.38    +0.167    deg
pm_range_clearance  ff_hot cin=3p   52.11         52.31    +0.198    deg
pm_range_clearance  ff_hot cin=10p  38.56         38.77    +0.208    deg
pm_range_clearance  ff_hot cin=30p  25.46         25.65    +0.187    deg
==================  ==============  ============  =======  ========  ====

Without the overlap every MIM, Cm1 among them, is about 4 % smaller, and the 10 MOhm loop crosses higher. Its margins fall by 0.5 to 1.0 deg (to 50.96 deg at ff_hot and 0 pF) and its bandwidth at ss_cold rises by 1.9 kHz, so the extracted rows are slightly optimistic in margin and pessimistic in bandwidth. Every row keeps its limit in both runs. The circuit will still change, so ``make mim-overlap`` is run again after a change to the core, and the table here is replaced with what it prints (it also writes build/overlap/table.rst).
