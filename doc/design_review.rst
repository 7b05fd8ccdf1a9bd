Design review
=============

The plan was reviewed against the specification before any design work, and read again later for new cases. Each finding below is a failing case worked through by hand, its severity, the fix that the design carries and the test or run that now covers it. DR1 to DR12 come from the first review, DR13 and DR14 from the second reading. "signoff run" means ``signoff run signoff/davrin.toml`` on the schematic at the three corners of the lock.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With no photodiode and only a small gate on ``iin``, the feedback factor levels off near 0.5 and the loop would cross near 5 MHz, where a microwatt nested-Miller amplifier has no margin.
     - binding row pm fails
     - ``iin`` carries about 1.4 pF of its own, the pair's gate (0.63 pF in weak inversion) plus a 0.74 pF MIM (CIN in davrin_ota). The 0 pF crossover is 1.5 MHz at tt.
     - loop bench at cin 0, 3, 10 and 30 pF, every corner, in signoff run (59.1 deg at 0 pF, tt; 58.3 deg at ff_hot)
   * - DR2
     - The well under Rf (about 0.8 pF with its sidewall, modelled by the PDK's n-well junction) and Cf,eff in series with the input hang on ``fb``. With Rc and Rz near 77 and 215 kOhm the ``fb`` pole falls to about 3.5 MHz and took 30 deg at the 0 pF crossover in our first runs.
     - binding row pm at the margin
     - The network runs at lower impedance than planned: Cc 22.5 pF, Rz 107 kOhm, Rc 38.5 kOhm, with the well's capacitance counted in the match. The ``fb`` pole sits at 5 MHz at tt and 6.7 MHz at ff_hot.
     - loop bench, which prints fbpole_mhz; signoff run
   * - DR3
     - A vref filter quiet enough for the noise row has a time constant of hundreds of microseconds, so vout would settle long after the 100 us start-up limit.
     - binding row startup
     - The filter is budgeted as R C^2 >= 3.7e-15 Ohm F^2 (10 MOhm, 20 pF). A timed NMOS bypass shorts the filter resistor during start-up, and the unfiltered node is driven stiffly (RV CFIL = 1.35 us) so that it has settled when the bypass lets go.
     - startup bench, every corner (41.8 us worst)
   * - DR4
     - A probe in the wire of the output stage breaks the Miller loops as well as the main loop, so the margin barely moves with the input capacitance.
     - pm row could pass on a wrong figure
     - The double-injection probe sits in series with Rc at its ``vout`` end, so only the main loop is broken.
     - tests/test_benches.py on a loop of known margin; the margin falls from 68.6 to 55.4 deg as cin goes from 10 to 30 pF at tt
   * - DR5
     - A beta multiplier whose start-up acts only on the supply ramp can sit in its zero-current state in .op, and the small-signal benches would then measure a dead amplifier.
     - every small-signal row could read from a dead circuit
     - The start-up (MS1 to MS4) acts in DC. The ac, loop and noise benches check their own operating point (supply current, vref, vout against vref) and report no figure otherwise.
     - planted fault startup_no_dc_path, which fails the startup row; tests of the operating-point check
   * - DR6
     - ngspice drops res_xhigh_po's temperature coefficient, so at -40 C the silicon's Rf is 18% above the simulated one. An absolute window on the transimpedance at every corner would fail in silicon while CI passes.
     - function row and bandwidth at ss_cold
     - The function row holds the square response to the network's own resistance, taken as the slope of a second instance between 20 and 40 nA. The absolute value is held at tt only.
     - square bench, every corner (0.11% worst); the TC rows (DR13)
   * - DR7
     - On a 1 uA overload ``iin`` falls to the photodiode's forward voltage, and Rf must recharge 10 pF from there, which takes 60 to 80 us.
     - stretch row overload_recovery
     - An NMOS clamp (MCL) from vdd, biased from a replica in davrin_bias, holds ``iin`` at about -0.2 V during a 1 uA overload at tt, short of the plan's 0.2 V below vref. Its leakage at vref shows in the offset and noise benches.
     - overload bench with the PDK's junction as the photodiode (45.1 us worst)
   * - DR8
     - In the gain-switched range, a bare 1 MOhm resistor at 10 pF leaves about 10 deg of margin, and overlapping T-switch devices short ``vout``.
     - the range's own rows
     - The range is not built yet. Its rule stands: about 1.11 MOhm with its own feedback capacitor, break-before-make inside each T-switch and make-before-break between ranges.
     - listed in signoff/pending (gain_switched_range, range_sequencer)
   * - DR9
     - The PDK's res_xhigh_po is silent in .noise, so the noise row would read about 9 pA low.
     - binding row noise read optimistic
     - The noise bench adds the Johnson current of each of the 23 res_xhigh_po with a current-controlled source copied from a plain resistor of the same value, and says so beside the figure.
     - tests/test_benches.py: sqrt(4kT R) within 1% at tt, hh and ll, silence without the source, and the bench's list against the netlists
   * - DR10
     - A corner parameter cannot override the PDK's sheet resistance, so the temperature coefficient cannot be put back in the lock.
     - DR6 cannot be fixed in the lock
     - The project's own TC benches run the ac, loop and noise decks with a run-time copy of the PDK's resistor models in which the body of res_xhigh_po carries its own tc1 and tc2.
     - tests/test_tc_run.py; rows bw_tc, peaking_tc, pm_tc and noise_tc in signoff run
   * - DR11
     - A 40 um pair at 4 uA a side gives gm1 near 78 uS and leaves too little zeta at 30 pF.
     - binding row pm at 30 pF
     - The pair keeps the planned aspect, W/L = 90, as 180 x 2 um low-Vt PMOS in 18 fingers (gm1 about 80 uS at 4.4 uA a side, tt), with Cm1 at 1.05 pF. The larger area is for offset (see the notes on design failures).
     - loop bench at 30 pF (53.1 deg worst); the OTA's own open-loop bench prints gm1 (77.5 uS at tt) and ft (11.5 MHz at tt)
   * - DR12
     - Both later stages common-source would make the outer Miller loop positive, and a grounded well under Rf turns the resistor into a delay line.
     - found while planning
     - Stage 2 is a common-source NMOS into a PMOS mirror, and Rf's well is tied to ``fb``.
     - ac and loop benches
   * - DR13
     - The bandwidth row passes at ss_cold in simulation while silicon, with Rf 18% higher at -40 C, could fall below 50 kHz, and the corrected case ran only outside CI.
     - binding row bw in silicon
     - The TC benches run in CI at every corner, held to the same limits.
     - bw_tc at ss_cold is 53.9 kHz (63.7 kHz without the coefficient); pm_tc 52.6 deg worst
   * - DR14
     - Releasing the vref filter bypass at 10 mV leaves a residual that decays with the filter's 200 us and misses the start-up limit. A run that ends too soon after the release takes a false final value.
     - binding row startup
     - The bypass is released by a timer about 50 us after power-up, when the unfiltered node is within 0.1 mV. The startup bench takes its final value from 1.1 ms on, 1 ms after the release, and refuses a final state that is not the working one.
     - startup bench (41.8 us worst); tests of ready_time and of the final-state check
