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
     - 13.01 fF
     - 2.37 fF
   * - Cw33
     - ``iin``, ``vss`` (CIN)
     - 576 um2
     - 82.07 fF
     - 33.67 fF
   * - Cw77
     - ``nz``, ``vss`` (Cc)
     - 11134.5 um2
     - 1047.66 fF
     - 112.03 fF
   * - Cw86
     - ``out1``, ``vout`` (Cm1)
     - 400 um2
     - 35.91 fF
     - 2.30 fF

The table below is what ``make mim-overlap`` printed at commit a8c3970, with davrin_core drawn and extracted (capacitance only) and the other blocks from their schematics, as in ``signoff run signoff/davrin.toml``. Peaking is 0 dB at every corner, so its row shows the first corner, tt.

==================  ==============  ============  =======  ========  ====
Row                 Where           With overlap  Without  Change    Unit
==================  ==============  ============  =======  ========  ====
bw                  ss_cold         66.78         68.66    +1.87     kHz
peaking             tt              0             0        +0        dB
pm                  ff_hot cin=0p   59.32         58.49    -0.829    deg
pm                  ff_hot cin=3p   68.81         68.34    -0.469    deg
pm                  ff_hot cin=10p  68.18         67.68    -0.507    deg
pm                  ff_hot cin=30p  55.59         54.99    -0.603    deg
pm_clearance        ff_hot cin=0p   33.63         33.55    -0.0795   deg
pm_clearance        ff_hot cin=3p   22.06         21.84    -0.222    deg
pm_clearance        ff_hot cin=10p  14.57         14.39    -0.185    deg
pm_clearance        ff_hot cin=30p  9.224         9.104    -0.12     deg
noise               ff_hot          16.33         16.29    -0.0419   pA
noise_vref          ff_hot          3.351         3.348    -0.00261  pA
bw_range            ss_cold         68.07         67.54    -0.528    kHz
peaking_range       tt              0             0        +0        dB
pm_range            ff_hot cin=0p   56.66         56.43    -0.235    deg
pm_range            ff_hot cin=3p   60.26         60.05    -0.202    deg
pm_range            ff_hot cin=10p  63.81         63.62    -0.191    deg
pm_range            ff_hot cin=30p  59.49         59.28    -0.205    deg
pm_range_clearance  ff_hot cin=0p   56.88         57.09    +0.209    deg
pm_range_clearance  ff_hot cin=3p   51.73         51.98    +0.252    deg
pm_range_clearance  ff_hot cin=10p  38.46         38.68    +0.22     deg
pm_range_clearance  ff_hot cin=30p  25.47         25.66    +0.191    deg
==================  ==============  ============  =======  ========  ====

Without the overlap every MIM, Cm1 among them, is about 4 % smaller, and the 10 MOhm loop crosses higher (1.806 to 1.867 MHz at ff_hot and 0 pF). Its margins fall by 0.5 to 0.8 deg and its bandwidth at ss_cold rises by 1.9 kHz, so the extracted rows are slightly optimistic in margin and pessimistic in bandwidth. Every row keeps its limit in both runs. The circuit will still change, so ``make mim-overlap`` is run again after a change to the core, and the table here is replaced with what it prints (it also writes build/overlap/table.rst).
