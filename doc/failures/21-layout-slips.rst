Slips in the first drawn core
=============================

Three slips in layout/davrin_core.tcl showed in Magic's full DRC on build/layout/davrin_core.gds, each in the run after the one before was mended.

- Four metal1 spacing errors sat where the gate buses above one row of transistors met the drain and source buses below the next. The buses themselves overlapped, which would have shorted nets, because each row placed its lowest bus at the top edge of the row below. Every row now keeps one bus pitch (0.8 um) above the row below.
- Metal3 fell under its minimum area (met3.6) at via stacks from metal1 or metal2 to metal4, and on the trunks of pa and pb, which have one connection each. Each stack now carries a 0.6 um metal3 square, and every trunk is at least 0.6 um long.
- The via stack that takes iin from Rf down to Cfx's top plate came closer to Cfx's capm than the 1.34 um allowed for metal3 of another net (capm.11). Cfx moved 0.6 um further down.
