The least supply rejection is missed with the core drawn
========================================================

With the pair on its own tail well and the tail's gate filter drawn, ``signoff sim signoff/davrin.toml psrr --corner tt`` gives 18.1 dB of least supply rejection in the 10 MOhm range, at 188 kHz, against the row psrr_least's 20 dB. The same bench with ``--schematic`` gives 20.3 dB. The 1 kHz and 10 kHz rows are met (60.9 and 41.7 dB), and the 1 MOhm range has 26.9 dB at its least.

Cause: the wiring capacitance of the extracted core as a whole, and no single wire. We took capacitors out of the cells.spice of that run's tt folder and ran the deck again. With every wiring capacitor of davrin_core taken out it gave 20.3 dB, as the schematic does. Taken out one at a time, vbt's 24 fF to vss gave back 0.8 dB, iin's 13.5 fF to the pair's drain f1 0.6 dB and iin's 0.95 fF to vdd 0.3 dB. vbt must follow vdd closely above the filter's 20 kHz pole, and its trunk and gate buses over the substrate divide it down a little.

Fix: the schematic met the row by 0.3 dB only, so the layout could not close it alone. The tail filter was taken out of the OTA, because it also slowed start-up (note 66), MT's gate went back to vbp, and vbp got 13 pF to vdd in the bias (MCB), with the upper input clamp MUS to keep start-up within its row. The range's PMOS on R2's side went from 32 to 16 um (note 67). With the core drawn again, ``signoff sim signoff/davrin.toml psrr`` (core extracted) gives a least of 21.0 dB at 188 kHz at tt, 21.2 dB at 158 kHz at ss_cold and 20.5 dB at 237 kHz at ff_hot in the 10 MOhm range, and at least 30.5 dB in the 1 MOhm range.
