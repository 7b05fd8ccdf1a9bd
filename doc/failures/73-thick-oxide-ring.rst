A guard ring drawn around a thick-oxide device
==============================================

The upper input clamp MUS (nfet_g5v0d10v5) was first drawn like every other row of layout/davrin_core.tcl, the device from the kit's generator without a ring and a ring of thick-oxide p-tap (``sky130::mvsubconn_guard_draw``) painted around it 0.6 um out in davrin_core. ``make layout`` then stopped on Magic's log, which held "9 problems occurred" from ``gds write``, each "CIF error in cell davrin_core, layer HVI: parent and child disagree on CIF". With the ring 0.9 um out there were 5 of them, and from 1.2 um out none, but KLayout's deck in ``signoff run signoff/davrin_core.toml --only drc,lvs`` found hvi.1 (HVI narrower than 0.6 um) along the ring's top side.

Cause: Magic does not draw HVI. It derives the layer at ``gds write`` from the thick-oxide diffusions, grown by 0.185 um, merges areas that are less than 0.69 um apart, and widens narrow tap areas to 0.84 um. The device sits in its own cell and the ring in the parent, and the parent's own ring, widened, is not what the flattened layout gives once the ring and the device have merged into one area. Far enough out, the two areas stay apart, but the ring's own HVI is then a strip 0.54 um wide (a 0.17 um tap with 0.185 um on each side), and the widening covered only some sides.

Fix: the MUS row keeps the generator's own ring (``guard 1``), which is in the device's cell. There the ring and the device merge into one HVI area with no hole, and the parent has no thick oxide of its own. The row ties that ring's lower corners to its vss bus, as it does its own rings, and refuses a second device in a thick-oxide row. ``make layout`` then ran clean, and ``signoff run signoff/davrin_core.toml --only drc,lvs`` gave no violation in Magic's full DRC and in KLayout's deck, and matched 68 devices and 12 ports.
