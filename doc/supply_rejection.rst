Supply rejection
================

Davrin shares its supply with a smoke alarm's LED driver or a flame detector's regulators, so ripple of tens of millivolts in the band is normal. Supply rejection is read at ``vout`` over ripple on ``vdd``, which the psrr bench feeds through the supply's 10 Ohm, with the photodiode's anode on ``vss``. The photodiode's anode must return to ``vss`` at the block, since ripple between the anode and ``vss`` is gained like a signal. The bench also prints the photocurrent that 10 mV of ripple stands for, which is what a reading sees.

The rows hold the rejection to at least 60 dB at 1 kHz, 40 dB at 10 kHz and 20 dB everywhere from 100 Hz to 1 MHz, in both ranges at every corner, with davrin_core drawn and extracted. The bench psrr_tc runs the same deck with res_xhigh_po's temperature coefficient restored, for the datasheet.

Where the ripple came in
------------------------

In the first drawn core the output saw -31 dB at 1 kHz and +5.7 dB at 158 kHz. ``make psrr-paths`` (scripts/psrr_paths.py) runs psrr_tc at each corner and range, then runs it again with one coupling path at a time moved to ``vdd_q``, an ideal source at the supply's voltage, which keeps the path's loading and takes away its ripple: the input pair's n-well, which was on ``vdd``; the extracted wiring capacitance between ``iin`` and ``vdd`` (28.7 fF); and the range's PMOS switches, whose wells are on ``vdd``. The table below is what it printed on that circuit at commit 96dd2fb, with the coefficient restored and the core extracted. With all three paths moved, 65 to 70 dB remained at 1 kHz and 60 to 73 dB at 10 kHz, and the least fell to 23 dB at ff_hot, near the loop's crossover.

.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - Paths on vdd
     - 1 kHz (dB)
     - 10 kHz (dB)
     - Least (dB)
     - At (kHz)
     - 10 mV at 10 kHz (pA)
   * - tt
     - 10 MOhm
     - as drawn
     - 31.3
     - 11.6
     - -5.7
     - 158.5
     - 264.6
   * - tt
     - 10 MOhm
     - no well
     - 52.2
     - 33.4
     - 14.3
     - 188.4
     - 21.6
   * - tt
     - 10 MOhm
     - no wire
     - 31.9
     - 12.2
     - -5.1
     - 158.5
     - 246.6
   * - tt
     - 10 MOhm
     - no switch
     - 31.4
     - 11.8
     - -5.5
     - 158.5
     - 260.5
   * - tt
     - 10 MOhm
     - none of the three
     - 66.7
     - 61.5
     - 25.8
     - 211.3
     - 0.9
   * - tt
     - 1 MOhm
     - as drawn
     - 41.6
     - 31.7
     - 13.7
     - 223.9
     - 261.5
   * - tt
     - 1 MOhm
     - no well
     - 65.6
     - 54.0
     - 29.7
     - 316.2
     - 20.2
   * - tt
     - 1 MOhm
     - no wire
     - 41.6
     - 32.3
     - 14.3
     - 223.9
     - 244.5
   * - tt
     - 1 MOhm
     - no switch
     - 41.6
     - 31.8
     - 13.8
     - 223.9
     - 260.4
   * - tt
     - 1 MOhm
     - none of the three
     - 68.9
     - 70.8
     - 31.1
     - 749.9
     - 2.9
   * - ss_cold
     - 10 MOhm
     - as drawn
     - 28.1
     - 8.4
     - -5.1
     - 105.9
     - 284.8
   * - ss_cold
     - 10 MOhm
     - no well
     - 49.8
     - 30.6
     - 15.5
     - 125.9
     - 22.0
   * - ss_cold
     - 10 MOhm
     - no wire
     - 28.7
     - 8.9
     - -4.6
     - 105.9
     - 266.7
   * - ss_cold
     - 10 MOhm
     - no switch
     - 28.2
     - 8.5
     - -5.0
     - 105.9
     - 280.4
   * - ss_cold
     - 10 MOhm
     - none of the three
     - 67.6
     - 59.7
     - 27.3
     - 141.3
     - 0.8
   * - ss_cold
     - 1 MOhm
     - as drawn
     - 41.5
     - 28.7
     - 14.2
     - 149.6
     - 274.0
   * - ss_cold
     - 1 MOhm
     - no well
     - 65.7
     - 51.2
     - 29.8
     - 237.1
     - 20.6
   * - ss_cold
     - 1 MOhm
     - no wire
     - 41.7
     - 29.3
     - 14.7
     - 149.6
     - 256.4
   * - ss_cold
     - 1 MOhm
     - no switch
     - 41.6
     - 28.7
     - 14.3
     - 149.6
     - 272.8
   * - ss_cold
     - 1 MOhm
     - none of the three
     - 70.8
     - 68.8
     - 30.1
     - 562.3
     - 2.7
   * - ff_hot
     - 10 MOhm
     - as drawn
     - 34.2
     - 14.8
     - -6.4
     - 223.9
     - 246.8
   * - ff_hot
     - 10 MOhm
     - no well
     - 53.8
     - 35.7
     - 12.6
     - 251.2
     - 22.1
   * - ff_hot
     - 10 MOhm
     - no wire
     - 34.8
     - 15.4
     - -5.7
     - 223.9
     - 228.8
   * - ff_hot
     - 10 MOhm
     - no switch
     - 34.3
     - 14.9
     - -6.3
     - 223.9
     - 243.0
   * - ff_hot
     - 10 MOhm
     - none of the three
     - 65.4
     - 66.1
     - 22.9
     - 281.8
     - 0.7
   * - ff_hot
     - 1 MOhm
     - as drawn
     - 41.4
     - 34.4
     - 13.2
     - 316.2
     - 258.6
   * - ff_hot
     - 1 MOhm
     - no well
     - 64.8
     - 56.1
     - 29.0
     - 375.8
     - 21.3
   * - ff_hot
     - 1 MOhm
     - no wire
     - 41.4
     - 34.9
     - 13.9
     - 316.2
     - 242.6
   * - ff_hot
     - 1 MOhm
     - no switch
     - 41.4
     - 34.4
     - 13.3
     - 316.2
     - 257.5
   * - ff_hot
     - 1 MOhm
     - none of the three
     - 67.1
     - 73.4
     - 32.4
     - 841.4
     - 2.9

What the design does about it
-----------------------------

- The input pair is a standard-Vt PMOS on its own n-well, tied to the pair's tail, so ``vdd`` no longer reaches either gate through the well. A low-Vt pair on its tail would have had no room left at ff_hot (note 69).
- ``iin``'s wiring in the core runs between ``vss`` tracks, with its trunk first in the channel and ``vdd``'s last; its capacitance to ``vdd`` is about 1 fF.
- The range's PMOS on R2's side is 16 um wide, not 32, because its gate and well on ``vdd`` couple into r2b, which C2 holds to ``iin``. Moving the wells off ``vdd`` broke the loop instead (note 67).
- Near the loop's crossover the tail current follows ``vbp``'s ripple. 13 pF from ``vbp`` to ``vdd`` (MCB in davrin_bias) holds ``vbp`` to ``vdd`` above 100 kHz. A filter on the tail source's gate did as well, but both slowed start-up until the upper input clamp was added (note 66).

The datasheet gives the curves at every corner in both ranges, with the worst case of each row.
