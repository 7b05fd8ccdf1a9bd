Design review
=============

The plan was reviewed against the specification before any design work, and read again later for new cases. Each finding below is a failing case worked through by hand, its severity, the fix that the design carries and the test or run that now covers it. DR1 to DR12 come from the first review, DR13 and DR14 from the second reading, DR15 to DR23 from the review of the first circuit, DR24 to DR31 from the review of the later parts (the model, the 1 MOhm range and its sequencer) and the work on them, and DR32 to DR47 from the review of the signed circuit and of the plan's section beyond the specification. The figures are from ``signoff sim signoff/davrin.toml BENCH --corner CORNER`` with davrin_core drawn and extracted (capacitance only) and the other blocks from their schematics, at the three corners of the lock, unless a row says otherwise. "Core run" means ``signoff run signoff/davrin_core.toml``.

The plan and the first circuit
------------------------------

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
     - ``iin`` carries about 1.8 pF of its own, the pair's gate (0.63 pF in weak inversion) plus a 1.17 pF MIM (CIN in davrin_ota). The 0 pF crossover is 1.41 MHz at tt and 1.84 MHz at ff_hot.
     - loop bench at cin 0, 3, 10 and 30 pF, every corner (0 pF: 61.3 deg at tt, 59.5 deg at ff_hot)
   * - DR2
     - The well under Rf and Cf,eff in series with the input hang on ``fb``. With Rc and Rz near 77 and 215 kOhm the ``fb`` pole falls to about 3.5 MHz and took 30 deg at the 0 pF crossover in our first runs.
     - binding row pm at the margin
     - The network runs at lower impedance than planned: Cc 22.5 pF in 16 units, Rz 97 kOhm, Rc 48 kOhm. The well's capacitance now comes from the extraction of the drawn core. The ``fb`` pole sits at 6.6 MHz at tt and 7.9 MHz at ff_hot.
     - loop bench, which prints fbpole_mhz; core run
   * - DR3
     - A vref filter quiet enough for the noise row has a time constant of milliseconds, so vout would settle long after the 100 us start-up limit.
     - binding row startup
     - A bypass shorts the filter resistor during start-up, released 50 us after the supply check and the bias are both good (DR16). The unfiltered node is driven stiffly, so it has settled when the bypass lets go.
     - startup bench, every corner (46.9 us worst, ss_cold)
   * - DR4
     - A probe in the wire of the output stage breaks the Miller loops as well as the main loop, so the margin barely moves with the input capacitance.
     - pm row could pass on a wrong figure
     - The double-injection probe sits in series with Rc at its ``vout`` end, so only the main loop is broken.
     - tests/test_benches.py on a loop of known margin; the margin falls from 69.1 to 57.6 deg as cin goes from 10 to 30 pF at tt
   * - DR5
     - A beta multiplier whose start-up acts only on the supply ramp can sit in its zero-current state in .op, and the small-signal benches would then measure a dead amplifier.
     - every small-signal row could read from a dead circuit
     - The start-up (MS1 to MS4) acts in DC. Every bench checks its own working state (supply current, vref, vout against vref) and reports no figure otherwise.
     - planted fault startup_no_dc_path, which fails the startup row; tests of the operating-point check
   * - DR6
     - ngspice drops res_xhigh_po's temperature coefficient, so at -40 C the silicon's Rf is 17 % above the simulated one. An absolute window on the transimpedance at every corner would fail in silicon while CI passes.
     - function row and bandwidth at ss_cold
     - The function row holds the square response to the network's own resistance, read from a second instance whose Rc end takes a voltage step in the same transient. The absolute value is held at tt only.
     - square bench, every corner (0.035 % worst, ss_cold); the TC rows (DR13)
   * - DR7
     - On a 1 uA overload ``iin`` falls to the photodiode's forward voltage, and Rf must recharge 10 pF from there, which takes 60 to 80 us.
     - stretch row overload_recovery
     - An input clamp of kit devices, switched on by an overload detector, holds ``iin`` about 0.2 V below vref (DR17).
     - overload bench with the PDK's junction as the photodiode (24.3 us worst, ss_cold)
   * - DR8
     - In the gain-switched range, a bare 1 MOhm resistor at 10 pF leaves about 10 deg of margin, and overlapping T-switch devices short ``vout``.
     - the range's own rows
     - R2 with its own feedback capacitor, and break before make inside each T-switch with a counted gap (DR24 to DR26, DR30).
     - loop_range, ac_range, square_range and switch_range at every corner; the logic bench
   * - DR9
     - The PDK's res_xhigh_po is silent in .noise, so the noise row would read about 9 pA low.
     - binding row noise read optimistic
     - The noise bench adds the Johnson current of each of the 24 res_xhigh_po with a current-controlled source copied from a plain resistor of the same value, and says so beside the figure. The degeneration resistors of the folding sinks are res_high_po, whose model makes its own noise.
     - tests/test_benches.py: sqrt(4kT R) within 1 % at tt, hh and ll, silence without the source, and the bench's sources against the netlists on their node pairs (DR21)
   * - DR10
     - A corner parameter cannot override the PDK's sheet resistance, so the temperature coefficient cannot be put back in the lock.
     - DR6 cannot be fixed in the lock
     - The project's own TC benches run the ac, loop, noise and overload decks with a run-time copy of the PDK's resistor models in which the body of res_xhigh_po carries its own tc1 and tc2.
     - tests/test_tc_run.py; rows bw_tc, peaking_tc, pm_tc, pm_clearance_tc, noise_tc and the overload_tc rows
   * - DR11
     - A 40 um pair at 4 uA a side gives gm1 near 78 uS and leaves too little zeta at 30 pF.
     - binding row pm at 30 pF
     - The pair keeps the planned aspect, W/L = 90, as 180 x 2 um low-Vt PMOS in 18 fingers, with Cm1 at 0.81 pF.
     - loop bench at 30 pF (55.7 deg worst, ff_hot); the OTA's own open-loop bench prints gm1 (80.8 uS at tt) and ft (12.5 MHz at tt)
   * - DR12
     - Both later stages common-source would make the outer Miller loop positive, and a grounded well under Rf turns the resistor into a delay line.
     - found while planning
     - Stage 2 is a common-source NMOS into a PMOS mirror, and Rf's well is tied to ``fb``.
     - ac and loop benches; the planted layout fault rf_well_on_vss, which fails the core run's pm row
   * - DR13
     - The bandwidth row passes at ss_cold in simulation while silicon, with Rf 17 % higher at -40 C, could fall below 50 kHz, and the corrected case ran only outside CI.
     - binding row bw in silicon
     - The TC benches run in CI at every corner, held to the same limits.
     - bw_tc at ss_cold is 56.4 kHz (66.7 kHz without the coefficient); pm_tc 54.8 deg worst
   * - DR14
     - Releasing the vref filter bypass at 10 mV leaves a residual that decays with the filter's time constant and misses the start-up limit. A run that ends too soon after the release takes a false final value.
     - binding row startup
     - The bypass is released when the unfiltered node has settled (DR16). The startup bench takes its final value from 2.0 ms on and checks that it has stopped drifting, and refuses a final state that is not the working one.
     - startup bench; tests of ready_time and of the final-state check

Review of the first circuit
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR15
     - Noise at tt: the vref path added 13.1 pA against its 5 pA budget, because the filter's 796 Hz pole passed the 1/f noise of MB1, MB4 and MB2. The folding sinks M3 and M4 added about 9 pA each in weak inversion, more than the pair.
     - noise budget; the row was met at 23.2 pA
     - The vref filter is 33 MOhm and 60 pF (81 Hz), and MB1 and MB2 are 4 um long at the same W/L. The sinks run in strong inversion over 34 kOhm of res_high_po each, mirror a local diode with the same degeneration, and have 0.47 V at their drains. So that out1 stays above that, the stage-2 input is a thick-oxide device. From ngspice's per-device contributions in the noise bench at tt on the schematic, both sinks give 4.0 pA and their resistors 3.6 pA, against 8.0 pA for the pair.
     - noise bench's own breakdown in rows noise_vref (at most 5 pA: 1.7 to 3.3 pA), noise_ota, noise_pair, noise_rf and noise_network; the noise row reads 15.2 pA at tt and 16.3 pA at ff_hot
   * - DR16
     - Start-up on a 1 ms ramp: the bypass timer ran from power-up and let go while vdd still rose, 130 us to 5 mV after the ramp ended (ss_cold). A 20 us dip to 1.0 V did not re-arm it: 171 us to 5 mV.
     - startup in use
     - A supply check of kit devices (MG1 to MG3, trip 1.46 to 1.53 V at every corner and crossing in DC sweeps of davrin_bias alone on the schematic, made before the folding nodes' bias was raised) holds the timer at zero while the supply is low, and MR2 holds it while the start-up acts, so a dip re-arms it. A cascode on MB2 keeps vraw within 3.7 mV/V of its final value for the rest of a ramp.
     - rows startup_ramp100, startup_ramp1m and startup_dip, at most 100 us from the end of the ramp or the supply's return (20.3, 2.1 and 45.7 us worst, ss_cold)
   * - DR17
     - 1 uA overload: out1 and out2 sat on their rails (40 to 56 mV), ``iin`` at -0.22 V, recovery 45.1 us at ss_cold against 50.
     - stretch row at the margin; the gain-stage clamp did not do its job
     - The input clamp MCL is held off by MDET, which watches out1, and its replica sits on a third of vref, so ``iin`` is held 172 to 213 mV below vref. M5, a wide low-Vt follower, holds out2 at 0.21 to 0.29 V, where the sink M4 stays saturated. The clamp's junction leaks 0.7 pA at ff_hot. The aim of 25 us is missed only with the coefficient restored at ss_cold.
     - overload bench (16.3 to 24.3 us) and overload_tc (14.0 to 28.7 us), no phase inversion at any corner
   * - DR18
     - The margin was read at the first unity crossing only; at 30 pF the phase comes within 11 deg of -180 at 6.3 kHz where the loop gain exceeds one.
     - pm could pass on a later crossing; conditional stability unseen
     - The margin is the least over every crossing, and a crossing whose phase has turned above 0 deg is refused. The loop bench prints the least distance of the phase from -180 deg wherever the gain is one or more, held by pm_clearance to at least 5 deg here and in the core run. The overload bench counts the output's ring after release at 10 and 30 pF.
     - pm_clearance (9.2 deg worst, ff_hot at 30 pF), pm_clearance_tc; overload_ring at most 3 (2 at 30 pF, one undershoot and one rebound); tests of both measurements on loops with two crossings and a dip past -180 deg
   * - DR19
     - The offset bench had no working-state check (38.2 mV printed with the bias dead), and the power bench started from a nodeset point (47.3 uW printed with the bias dead).
     - rows read from a dead circuit
     - Both benches power up from zero supply and check the working state at the end of their transient.
     - offset (3 sigma 3.95 mV worst, ss_cold) and power (51.2 uW at tt); tests with dead and false final states
   * - DR20
     - noise_tc left the companion Johnson sources without the coefficient (about 0.5 pA low at ff_hot); the test of tc_run repeated the code's own expression; the kit's two coefficients differ.
     - TC rows read optimistic; a wrong coefficient passes
     - The TC runner sets the Johnson sources' factor to the one it restores in the body. It keeps the combined models' coefficient (-2.47e-3/K at 2000 Ohm/sq), which is larger than libs.ref's (-1.47e-3/K at nominal) and so pessimistic for the bandwidth at -40 C.
     - tests/test_tc_run.py reads both coefficients from the kit's files with its own parser, checks the restored resistance against them, and checks a Johnson source with the coefficient at -40 and 85 C to 1 %
   * - DR21
     - The test of the companion sources compared resistor lengths only.
     - a source on the wrong nodes passes
     - The test resolves every res_xhigh_po's two nodes through the hierarchy to the bench's names and compares node pairs and lengths.
     - tests/test_benches.py, including a source moved to the neighbouring segment of the same length, which must be found
   * - DR22
     - bw_tc at ss_cold was 53.9 kHz, 8 % over the limit before any layout capacitance.
     - bw extracted at ss_cold
     - Rz gave 3 um to Rc (the match is kept), Cm1 fell from 1.05 to 0.81 pF and CIN grew from 0.74 to 1.17 pF, which holds the 0 pF crossover down.
     - bw_tc at ss_cold: 58.0 kHz on the schematic, 56.4 kHz extracted; peaking 0 dB; every margin at least 54.8 deg extracted
   * - DR23
     - At ff, 1.7 V, 85 C the output stage's source kept 50 mV only up to 1.461 V, 11 mV above the 1.45 V top.
     - linearity at the top of the range
     - M2 is a high-Vt PMOS of twice the width, which carries the same 6 uA in weaker inversion, so 50 mV of room reaches 1.501 V there.
     - rows linearity at every corner and linearity_low_supply at ff_hot and 1.7 V, at most 0.1 % (0.022 % worst)

Review of the later parts
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR24
     - The range's own capacitor (about 3 pF) raises the high-frequency feedback factor at 0 pF to about 0.5 and lowers the ``fb`` pole, which with the 10 MOhm range's ft leaves about -5 deg at 0 pF.
     - locked row pm_range fails
     - The range switches in 4.06 pF of MIM (CMXA to CMXC) between ``vout`` and ``out1`` through its own T-switch, beside Cm1's 0.81 pF, which cuts ft about five times. That T's middle node is held at vss, because on vref it closed a loop through vref's 33 MOhm filter (note 40). Its switches are low-Vt, because ``out1`` sits near 1 V (note 41).
     - loop_range at every corner, pm_range 56.7 to 66.7 deg, clearance at least 25.5 deg, also with the TC restored; the fault range_miller_one_unit
   * - DR25
     - The range is Rc + Rf in parallel with (R2 + Ron), and every 10 kOhm of switch resistance adds 0.8 %, moving with the level of ``fb``.
     - the range's transimpedance
     - R2 is two 166.65 um segments of res_xhigh_po, R2 + Ron = 1.052 MOhm at tt for this design's Rc of 48 kOhm, and the transmission gates have at most 2.9 kOhm at ss_cold (DC runs of the range alone, schematic). The PMOS on ``fb``'s side is 40/1.5 um, so it leaks 9.5 pA at ff_hot and 1.7 V up to the 1.45 V top (note 43). With vout railed in an overload it leaks 30 nA, so the T's shunt holds the middle node on vraw, vref's unfiltered source, not on vref behind its 33 MOhm filter (note 56).
     - function_range_tt (0.9996 MOhm), function_range, linearity_range and range_ratio at every corner; overload and overload_ring at ff_hot; tests/test_range.py
   * - DR26
     - On a change of ``range`` the synchroniser takes two or three edges while ``ready`` still reports the old range, and with ``clk`` stopped it stays wrong.
     - ``ready`` reports a range that is not selected
     - ``ready`` is a registered term ANDed with the raw request's agreement with the applied range, so it falls at once, also with the clock stopped, and any change restarts the count of 64 clocks.
     - logic bench: the self-checking testbench on the RTL and on the flow's gate netlist (reversals in the gap and in the count, a stopped clock, short pulses, 400 random requests) and the reset test; switch_range at every corner
   * - DR27
     - The model's white and flicker noise act only in .noise, so a long noise record in transient would be flat.
     - the long records
     - ``make records`` drives ``iin`` with a seeded current (numpy, seed 20261, 400 kS/s, 2 s) whose spectrum is the model's own input-referred .noise at 10 pF, 1/f included.
     - doc/records.rst (141.32 uV rms from the record against 141.60 uV from .noise); tests/test_records.py; the row model_noise
   * - DR28
     - The model's block runs come from ngspice, which drops res_xhigh_po's temperature coefficient, so its curves against temperature would give 10.0 MOhm at -40 C where silicon gives about 11.8 MOhm. model_bw cannot see it, because the transistors lose the same coefficient.
     - the datasheet's curves against temperature
     - The model bench restores the combined models' coefficient in every block run and in the transistor runs that it compares with, and prints the body factor (1.18171 at -40 C). The datasheet's sweeps run with the same coefficient restored.
     - model_bw, model_bandwidth and model_bw_range at every corner; ``make datasheet``
   * - DR29
     - ``ready`` formed from ``range_sync`` in two paths into one AND rose for a moment as the synchroniser caught up.
     - ``ready`` reports a range that is not applied
     - The raw request is compared with ``range_late``, one edge after ``range_sync``, so ``ready_q`` has fallen before the comparison comes true again (note 47).
     - logic bench
   * - DR30
     - A reset in the 1 MOhm range cleared the series device and set the shunt on the same edge, so the two controls crossed at 343 mV at tt and 515 mV at ff_hot at transistor level (note 53).
     - break before make lost at a reset
     - A reset opens both devices at once, and the shunt closes after the counted gap once the clock runs. R2's far end is open from the reset on, so the amplifier is in the 10 MOhm range at once.
     - logic bench (reset in 1 MOhm and in the gap); switch_range (range_gap 4.0 us, range_overlap 0 ns at every corner)
   * - DR31
     - The sequencer's gate netlist at transistor level needs steps of a nanosecond at every clock edge: 20 us of the whole circuit took 116 s, so a change of range and back would take about 40 minutes a corner.
     - CI time
     - The switching bench runs the flow's gate netlist of kit cells in d_cosim with the kit's cell models, driving the transistor-level T-switches through 1 kOhm with 2 ns edges (about 1 minute a corner). The transistor-level run of the same netlist alone stays a make target (``make seq-gates``, note 52).
     - switch_range at every corner; ``make seq-gates`` at tt, ss_cold and ff_hot

Review of the signed circuit
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR32
     - Supply ripple at ``vout``: -31 dB at 1 kHz, -12 dB at 10 kHz and +5.7 dB at 158 kHz (tt, core extracted). The input pair's n-well on ``vdd`` coupled into both gates, ``iin``'s wire ran 28.7 fF beside ``vdd``, and the range's PMOS switch coupled ``vdd`` through C2 into ``iin``.
     - a sensor chip's ripple reads as light, 260 pA for 10 mV at 10 kHz
     - A standard-Vt pair on its own well, tied to its tail (DR42); ``iin``'s wiring between ``vss`` tracks, about 1 fF to ``vdd``; the range's PMOS on R2's side narrowed from 32 to 16 um (note 67); 13 pF from ``vbp`` to ``vdd`` in the bias, which keeps the tail current off the ripple near the loop's crossover (note 66). doc/supply_rejection.rst gives the path study.
     - rows psrr_1khz, psrr_10khz and psrr_least in both ranges at every corner, core extracted, with the current that 10 mV of ripple stands for printed beside each; ``make psrr-paths``
   * - DR33
     - With the coefficient restored, the folding sinks M3 and M4 had -7 mV of Vds - Vdsat at ff_hot and -10 mV at ff, 1.7 V, 85 C, and MC2 in the bias was in triode there (-66 mV), because its gate sat on ``vcn``, referenced to ``vss``, while its drain ``vbp`` hangs from ``vdd``.
     - a silicon-only loss of gain that no row saw
     - The sinks' fingers are 1.28 um wide (was 0.85) and their degeneration 62 um long (was 72.5), so their Vdsat and their drop both shrink; MC2's gate is on ``vbn``, a Vgs difference above MB2, and MC2 is four times wider. The margin bench (benches/margin.py) reads Vds - Vdsat of every device meant to be saturated from a transient, coefficient restored, in the dark, at ``vout`` = 1.45 V and with the input clamp active, and names the device that sets it.
     - rows margin (every corner) and margin_low_supply (ff_hot at 1.7 V), at least 50 mV; tests/test_margin.py
   * - DR34
     - signoff's LVS merges Rf's segments into one resistor and compares no resistor body. With the contact from Rf's well ring to ``fb`` deleted, LVS passed and the bodies sat on a floating net, and the planted well fault was caught only by pm at ff_hot and 30 pF, by about 1 deg.
     - a wrong or floating well reaches silicon
     - The bench ``bodies`` (benches/bodies.py) compares every resistor's body and ends, and Rf's chain from ``iin`` through r1 to r15 to ``fb``, in the extracted netlist with the schematic (doc/extraction.rst). The tool row lvs_resistor_bodies in signoff/pending says what signoff leaves out.
     - row resistor_bodies in the core run (0 faults); faults rf_well_on_vss (16 faults) and rf_well_open (18) aimed at it; tests/test_bodies.py on small netlists with a wrong net, a floating well, a chain out of order, a missing segment and a garbled line
   * - DR35
     - Magic's extraction adds the metal3 to metal4 overlap across each MIM (84.03 aF/um2) to the MIM's model value, 58.5 fF on a 1412 fF unit. Cc carries 1047.7 fF of wiring where the plates alone give 935.6 fF.
     - every extracted MIM about 4 % large, margins slightly optimistic
     - The tool row mim_overlap in signoff/pending. ``make mim-overlap`` runs the worst case of each small-signal row again with the plates' overlap taken out of the extracted netlist. pm at ff_hot falls from 51.95 to 50.96 deg at 0 pF and from 54.57 to 53.95 deg at 30 pF, bw at ss_cold rises from 66.23 to 68.12 kHz, and every row keeps its limit.
     - ``make mim-overlap`` at commit 835bb3d, outside CI (table in doc/extraction.rst)
   * - DR36
     - Overload at 30 pF with the coefficient restored recovered in 56.8 us at ss_cold and rang 194 mV; the stretch row held 10 pF only.
     - a 30 pF photodiode missed the 50 us
     - The input clamp's replica resistor RCL is 150 um (was 70), so the clamp holds ``iin`` 70 to 90 mV below ``vref``, not 0.2 V, and Rf recharges less.
     - row overload_recovery_30p_tc at every corner; overload_ring at 10 and 30 pF
   * - DR37
     - The 1 MOhm range's noise was 37.6 pA at tt against a floor of 28.8 pA, with 17.4 pA from the ``vref`` path, and no row or model comparison covered it. The range's bandwidth was never run with the coefficient restored.
     - the second range's noise and bandwidth unguarded
     - The bias mirror MB3, MB4 is built of four units each (note 68) and the OTA's mirror M7, M8 is 24/2 um (note 71), which cut the 1/f noise that the range's lower resistance lets through. The bench noise_range prints the range's breakdown and its noise against the Johnson floor of Rf || (R2 + Ron). The model bench compares the model's noise in the range with the transistors'. ac_range runs with the coefficient restored too.
     - rows noise_range (at most 1.25 times the floor), model_noise_range (10 %), bw_range_tc and peaking_range_tc
   * - DR38
     - The sequencer's testbench compared the applied range with the raw request only, so a copy of the RTL whose ``ready`` came from the raw request and the switches alone passed with 0 failures (note 60). ``rst_n`` was released straight into every flop with no synchroniser, while the flow timed it as an input synchronous to ``clk``.
     - ``ready`` high on a range that is not applied; a release near a clock edge leaves the flops in different states
     - The testbench keeps its own two-flop copy of the request synchroniser and fails when ``ready`` is high while the applied range differs from it, or fewer than 64 clocks after it or the switches last changed. ``rst_n`` clears only a reset synchroniser of two flops, whose output resets the rest, so a reset still opens both devices at once and the release reaches the rest on the second edge. The shunt closes on the sixth edge after the release. The flow's SDC exempts only the release at those two flops, with its reason.
     - planted faults seq_ready_ignores_sync (4 failures, none with the old testbench) and seq_no_gap (670 failures), each in a patched copy run with benches/logic.py; logic bench (0 failures, 0 unknown outputs, a reset with the clock stopped included); flow rows (setup 57.29 ns, hold 0.11 ns, 0 route violations); switch_range at tt (gap 4.0 us, overlap 0 ns, ready 70.2 us after each request); ``scripts/seq_gates.py --corner tt`` (``series_on`` below half the supply 1.42 ns after ``rst_n`` falls, no problems, note 61)
   * - DR39
     - The datasheet's supply rejection was tt only and rounded in the design's favour; the model's 1 MOhm agreement was quoted as 0.3 % where the row gave 0.81 %; generated pictures named no commit; the long records' model card predated the range.
     - the datasheet misleads
     - The datasheet draws supply rejection at every corner in both ranges, in dB and as the current that 10 mV of ripple stands for, and quotes the worst case over corners from a generated table; quoted figures are filled in from the results table; every generated picture and results file carries the commit it was made at and whether the tree was modified (scripts/stamp.py); the records are made again from the present model card.
     - tests/test_datasheet.py and tests/test_stamp.py; ``make datasheet`` and ``make records``, outside CI
   * - DR40
     - ``make sim``, the main job, built the OpenROAD flow first and stopped with an error when ``FLOW_HOME`` was unset; with it, one square response took 3 min 51 s.
     - a new user's first command fails
     - ``make sim`` builds the netlists, the drawn core and the model only, and ``PDK_ROOT`` and ``FLOW_HOME`` default as in .ci/run.
     - ``make sim`` on a clean clone with an empty HOME (README gives its time)
   * - DR41
     - The kit's generator took an unknown parameter without an error, the kit's draw procedures printed a message and returned on a bad box, and ``make layout`` only checked that the GDS was not empty. The core's script places and buses any set of units, a small channel router.
     - layout changes fail late or silently
     - ``make layout`` fails on any line of Magic's log that layout/magic_log.py does not know to be harmless, on a parameter the generator does not take, and on a device whose own layer does not span the size asked. The script's rewrite, with its placement and wiring written out per block, is not done yet; it comes with the drawing of the other blocks.
     - tests/test_magic_log.py; broken copies of the script (an unknown parameter, a bad via box, a MIM under the kit's size) fail the build
   * - DR42
     - The pair's well on its tail takes away about 1 V of reverse body bias at ff_hot: a low-Vt pair then had -10 mV of Vds - Vdsat (note 69), and the gate's capacitance to its well becomes capacitance to the tail.
     - OTA gain, offset and margin at ff_hot
     - A standard-Vt pair, whose tail sits about 1 V above ``vref``. Its gate loads ``iin`` with 0.2 pF more than before, so CIN is 21 um a side (was 24), which brings ``iin``'s capacitance back within 1 fF at tt. With the clamp active the pair steers wholly to M1, whose sink takes 5.9 uA of the 9 uA tail, so M1 leaves saturation there by design; the margin bench judges the bias, the tail source, M1's sink and the gain stage's sink in that condition. Start-up then left ``iin`` above ``vref``, which an upper input clamp (MUS, from ``iin`` to s4 with its gate on f2) takes down (note 66).
     - rows margin and margin_low_supply with the pair in the dark and at the top; pm at 0 pF in the core run and in signoff/davrin.toml; startup rows
   * - DR43 to DR45
     - Standby: holding ``vout`` at ``vss`` would forward-bias the photodiode, a wake sees no supply dip to re-arm the start-up bypass, and the sequencer's clock alone draws five times the standby row.
     - the standby mode as planned
     - None here: the standby mode is not built yet. The fixes stand in architecture.md's section on standby.
     - not built
   * - DR46
     - The supply rejection targets came from subtracting three measured paths from the total, which at 10 kHz already summed to it, and capacitive paths into ``iin`` grow with Rf, worse at ss_cold with the coefficient restored.
     - rows that might have been out of reach
     - ``make psrr-paths`` ran psrr_tc at every corner in both ranges with the three paths moved to a quiet copy of ``vdd``: 65 to 70 dB remained at 1 kHz, 60 to 73 dB at 10 kHz and at least 23 dB from 100 Hz to 1 MHz (doc/supply_rejection.rst). No MOS capacitance sits on ``vref``; its 60 pF are MIM to ``vss``.
     - ``make psrr-paths`` at commit 96dd2fb, outside CI
   * - DR47
     - The README held 10 mV of ripple under 7 pA over the band, and at the datasheet's 10 MHz ``ready`` rose before ``vout`` settled.
     - misleading
     - Both statements corrected, clock at most 1 MHz.
     - psrr curves, settling times
