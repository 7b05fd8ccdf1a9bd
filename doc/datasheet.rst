Davrin datasheet
================

Davrin is a photocurrent front end on SKY130 for flame and smoke sensor chips. It turns the current of a photodiode of up to 30 pF into a voltage with a transimpedance of 10 MOhm or 1 MOhm, from one 1.7 to 1.9 V supply at about 51.5 uW (power bench at tt, core extracted, in the results below). Behind 10 pF it keeps more than 50 kHz of bandwidth at every corner with no peaking, and its input-referred noise from 100 Hz to 50 kHz is about 15 pA rms in the 10 MOhm range.

The feedback resistor Rf is a long serpentine of res_xhigh_po, whose own capacitance puts a pole near the band. A matched low-pass Rc-Cc in the feedback path cancels it, with (Rc + Rz) Cc = Rf Cf,eff, and the series resistor Rz gives the loop the zero that sets its phase margin. The forward amplifier is a PMOS-input folded cascode, a common-source gain stage with an overload clamp and a class-A output stage under nested Miller compensation, biased by a beta multiplier. The 1 MOhm range adds R2 with its own feedback capacitor through T-switches on its driven side, so no switch touches ``iin``, and it switches in extra Miller capacitance to keep the loop's margin. A small sequencer clocked by the host changes the range with break before make and tells the host when the output has settled.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Notes
   * - vdd
     - supply
     - 1.7 to 1.9 V
     - about 28.6 uA at 1.8 V and tt (power bench, core extracted); ripple on it is rejected by at least 62 dB at 1 kHz (below)
   * - vss
     - supply
     - 0 V
     - substrate
   * - iin
     - input
     - 0.30 V
     - photodiode cathode, anode on vss; photocurrent leaves ``iin``
   * - vout
     - output
     - 0.30 to 1.45 V
     - rises by the transimpedance times the photocurrent; load 2 pF
   * - clk
     - input
     - 1.8 V logic
     - host clock of the sequencer, 1 MHz nominal
   * - rst_n
     - input
     - 1.8 V logic
     - asynchronous reset, active low; the 10 MOhm range at once
   * - range
     - input
     - 1.8 V logic
     - 1 selects the 1 MOhm range; synchronised inside
   * - ready
     - output
     - 1.8 V logic
     - high once the selected range has settled

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply
     - 1.7 to 1.9 V
   * - Temperature
     - -40 to 85 C
   * - Photodiode capacitance
     - 0 to 30 pF (the rows hold at 10 pF; the margin rows from 0 to 30 pF)
   * - Full scale
     - about 115 nA in the 10 MOhm range and 1.15 uA in the 1 MOhm range, where vout reaches 1.45 V
   * - Overload
     - 1 uA into the 10 MOhm range, with recovery within 21 us at 10 pF and 35 us at 30 pF, temperature coefficient restored (rows overload_recovery_tc and overload_recovery_30p_tc)
   * - Host clock
     - 1 MHz nominal and at most 1 MHz, so that ready marks a settled output. The gate netlist's timing at 10 MHz is for the logic alone, and at 10 MHz ready rises before vout has settled, since its 64 clocks are then 6.4 us (settling times under Changing the range).

With no light the output rests at vref, 0.30 V at tt and 0.24 to 0.37 V over the corners (the operating points of the results' benches), and the photodiode has that much reverse bias. An input clamp holds ``iin`` 70 to 90 mV below vref in an overload, and a second one pulls ``iin`` back when it rises above vref, as it can at power-up. The host takes the output's rise above its dark level: in the 10 MOhm range a reading is that rise over 10 MOhm, and in the 1 MOhm range it is ten times larger, within 0.5 % (row range_ratio).

Changing the range
------------------

The host sets ``range`` and waits for ``ready``. On a change, the closed device of the T-switches opens first, both stay open for 4 clocks, and then the other device closes. ``ready`` rises 64 clocks after that, 70.2 us after the request at 1 MHz, and falls at once whenever ``range`` differs from the applied range, also with the clock stopped. A reset opens both devices at once, also with the clock stopped, so R2 is disconnected and the amplifier is in the 10 MOhm range. The release of ``rst_n`` is synchronised inside, and the shunt closes on the sixth clock edge after ``rst_n`` rises (two edges for the synchroniser, then the gap).

With 50 nA of light the output is within 1 uV of its settled level when ``ready`` rises, at every corner (switch_range, which runs the flow's gate netlist in d_cosim against the transistors, core extracted, in the results below). It settles to 5 mV within 12.1 us of the opening switch edge into the 1 MOhm range and 11.4 us back (ss_cold; 11.7 and 7.3 us at tt).

Results
-------

.. include:: datasheet_results.rst

In the run behind this table one schematic run gave no value, and its cell leaves it out: linearity at ff_hot, whose transient started from one of res_xhigh_po's false operating points. The run with the core extracted gave its figure. The small-signal benches seed their operating point with a power-up transient, and the transient benches do not yet.

Curves
------

The curves come from ``make datasheet`` (scripts/datasheet.py), which runs the sweep benches of datasheet/davrin_datasheet.toml with ``signoff sim``: transistors, davrin_core drawn and extracted, the other blocks from their schematics. Every run restores res_xhigh_po's temperature coefficient, which ngspice drops, with the combined models' value (-2.47e-3/K at 2000 Ohm/sq). The photodiode is a current source with the stated capacitance, and the transimpedance is read at 10 Hz. The script keeps what it ran in build/datasheet.

.. image:: datasheet_cin.png

Against input capacitance at tt, the bandwidth rises from 72 kHz at 0 pF to about 101 kHz at 20 pF in the 10 MOhm range, because the loop's damping falls as the capacitance grows. At 30 pF the response peaks by 0.26 dB. The noise rises from 10.2 pA, just above Rf's Johnson floor of 9.1 pA, to 32.9 pA at 30 pF, because the OTA's voltage noise reaches the input through the capacitance.

The 1 MOhm range has a noise bench of its own, noise_range, run like the rows of the results table (core extracted, temperature coefficient not restored). Its floor is the Johnson current of Rf || (R2 + Ron), the transimpedance at 10 Hz less Rc, which is in series with both. At tt and 10 pF the range's noise is |noise_range_pa tt| against a floor of |noise_range_floor tt|, of which the bias and vref path gives |noise_range_vref tt| and the OTA |noise_range_ota tt|. The ratio of the noise to the floor, which row noise_range holds, is |noise_range greatest| at worst.

.. image:: datasheet_temperature.png

Against temperature at tt and 10 pF, the transimpedance follows Rf's coefficient, from 11.73 MOhm at -40 C to 8.63 MOhm at 85 C, and the bandwidth moves the other way, from 77 to 103 kHz. The host that needs an absolute reading over temperature must calibrate for it. The noise stays between 14.0 and 16.3 pA in the 10 MOhm range.

.. image:: datasheet_noise_density.png

The noise density at tt and 10 pF lies near Rf's Johnson floor from about 500 Hz to 20 kHz. Below 200 Hz the 1/f noise of the OTA and the vref path rises above it, to about 1 pA/rtHz at 10 Hz in the 10 MOhm range. Above the band the OTA's noise rises with the input capacitance.

.. image:: datasheet_psrr.png

The left plot gives the supply rejection, the ratio of ripple on vdd to the ripple that reaches vout, and the right plot the photocurrent that 10 mV of ripple stands for, which is what a reading sees. They come from the psrr bench of signoff/davrin.toml at tt, ss_cold and ff_hot in both ranges, with davrin_core drawn and extracted and the other blocks from their schematics. The bench drives vdd through 10 Ohm and takes the range's controls from the same supply, as the sequencer's outputs would be. Unlike the curves above, these runs leave res_xhigh_po's temperature coefficient out (the bench psrr_tc restores it). The table below names the run that made the curves and gives the worst case over the corners.

The rejection is highest near the low end of the band and falls above a few kHz with the loop gain. The 1 MOhm range rejects more, but its transimpedance is ten times lower, so the same ripple stands for more photocurrent there. The rows psrr_1khz, psrr_10khz and psrr_least hold the rejection at 1 kHz, at 10 kHz and its least from 100 Hz to 1 MHz, in both ranges at every corner. To judge how much ripple a supply may carry, set the currents below against the input noise in the results table (rows noise and noise_range_pa).

.. include:: datasheet_psrr.rst

Model
-----

model/davrin_tia.va is a Verilog-A model of the transimpedance, bandwidth and noise in both ranges, compiled with OpenVAF (``make model``). The model bench fits its parameters at each corner from block runs of the transistors, with the temperature coefficient restored, and compares it with the transistors at 10 pF. Over the corners it differs from the transistors by at most |model_bw greatest| in the bandwidth of the 10 MOhm range, |model_bw_range greatest| in that of the 1 MOhm range |model_noise greatest| in the noise of the 10 MOhm range and 6.13 % (ff_hot, row model_noise_range of the same run) in that of the 1 MOhm range (rows model_bw, model_bw_range, model_noise and model_noise_range in the table above). doc/records.rst holds the long records made on the model with ``make records``: two seconds of output noise and the response to a flickering flame. Those figures are the model's.

Sequencer and flow
------------------

rtl/davrin_seq.sv goes through the PDK's stock OpenROAD flow for sky130hd (``make flow``, scripts/flow.py), timed at a 100 ns clock at the slow and fast corners with a 5 % derate. The logic and flow rows in the table above come from ``signoff sim signoff/davrin.toml logic`` and ``flow``.

Known limits
------------

- Recovery from a 1 uA overload at 30 pF takes up to 35 us at ss_cold with the resistor's temperature coefficient restored, and rings once each way by up to 0.25 V before it settles.
- Supply rejection falls above a few kHz with the loop gain, so near the top of the band, and more so above it, 10 mV of ripple stands for more photocurrent than the input noise (right-hand supply-rejection plot).
- The 1 MOhm range is noisier than the 10 MOhm range, because its feedback resistance is ten times lower: at most |noise_range_pa greatest| from 100 Hz to 50 kHz, against |noise greatest|.
- The transimpedance moves from 11.73 to 8.63 MOhm from -40 to 85 C with the resistor's coefficient, -26 % of its value at -40 C.
