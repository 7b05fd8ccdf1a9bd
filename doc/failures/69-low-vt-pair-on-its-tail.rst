A low-Vt pair on its own tail well left no room
===============================================

Moving the input pair's well from vdd to its tail takes away about 1 V of reverse body bias. With the low-Vt pair kept, the tail fell from 0.87 to 0.65 V at ff_hot with the coefficient restored, and the pair had -10 mV of Vds - Vdsat in the dark (a DC sweep of the schematic with MT's, the sinks' and the pair's Vdsat printed). With the input clamp active the tail falls another 0.1 to 0.2 V.

Fix: a standard-Vt pair of the same size. Its tail sits at 1.25 to 1.33 V, about 1 V above vref, which leaves the pair more than 0.6 V of Vsd and the tail source 0.37 V at ss_cold and 1.7 V. Its gate loads iin with 0.2 pF more than the low-Vt gate with its well on vdd did (an ac run of the core with out1 held), so CIN went from 24 to 21 um a side, which brings iin's capacitance back to within 1 fF at tt. gm1 fell 5 %, from 80.8 to 76.7 uS (ota bench, tt, schematic).
