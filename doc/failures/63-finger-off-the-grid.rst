A finger width the generator cannot draw
========================================

With the folding sinks at W = 16.575 um in 13 fingers, ``make layout`` stopped at the first sink unit: the kit's generator drew a finger of 1.28 um where 1.275 um was asked, and the size check in layout/davrin_core.tcl refused it.

Cause: the generator draws each finger centred on its origin, so each half of the width is rounded to Magic's 5 nm grid. A finger whose width is an odd number of grid steps (1.275 um is 255) comes out one step wide.

Fix: the script asks for 1.28 um fingers (sink W = 16.64 um), and MD, which is one more finger of the sinks, gets the same. The drawn sinks are 0.4 % wider than the schematic's, inside the 1 % that signoff's LVS allows, and the ratio of MD to the sinks is kept. ``signoff run signoff/davrin_core.toml --only drc,lvs`` then matched all 72 devices.
