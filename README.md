# Davrin

Davrin is a microwatt photocurrent front end on SKY130 for industrial flame and smoke sensor chips. It is a 10 MOhm transimpedance amplifier that keeps more than 50 kHz of bandwidth behind a 10 pF photodiode, from one 1.7 to 1.9 V supply, at 51.5 uW at the typical corner (power bench, core extracted, in `make datasheet` at 835bb3d). It rejects supply ripple by at least 62 dB at 1 kHz and 45 dB at 10 kHz at every corner (psrr bench, core extracted, same run), so 10 mV of ripple at 1 or 10 kHz stands for under 7 pA of light. Near the top of the band it stands for more photocurrent than the input noise.

The feedback resistor is a 3.2 mm serpentine of res_xhigh_po, and its own capacitance puts a pole a few times above the band. Davrin cancels that pole with a matched Rc-Cc low-pass in the feedback path, (Rc + Rz) Cc = Rf Cf,eff, and the series resistor Rz in Cc gives the loop the zero that sets its phase margin, much as a nulling resistor does in Miller compensation.

Everything here is transistor level, from the PDK's devices. The OTA and the feedback network (davrin_core) are drawn in Magic and simulated extracted in every row. `signoff` is the project's sign-off tool, and the last line of `signoff run` is its verdict: only SIGNOFF PASS is signed off. The two configurations are signoff/davrin_core.toml for the drawn core and signoff/davrin.toml for the whole circuit with its 1 MOhm range, the Verilog-A model and the range sequencer. `signoff/pending`, which `make check` prints, holds two 'tool:' rows for what signoff does not see in the drawn core: resistor bodies in LVS, for which the bench bodies stands in, and the MIMs' metal overlap in extraction, for which `make mim-overlap` stands in (doc/extraction.rst). The datasheet for users of the block is doc/datasheet.rst, and doc/supply_rejection.rst explains how the supply is kept out.

## Block diagram

```
          +---------------- Cfx (MIM) ----------------+
          |                                           |
 iin o----+------ Rf, 16 segments, n-well on fb ------+ fb ----- Rc ----+
 (PD      |                                           |                 |
 cathode) |                                           Rz                |
          |                                           |                 |
          |                                           Cc                |
          |                                           |                 |
          |                                          vss                |
          |     +---------+  out1  +---------+  out2  +----------+      |
          +---->| OTA     |------->| gain    |------->| output   |------+---o vout
 vref o-------->| PMOS in |   |    | + clamp |    |   | class A  |      |
                +---------+   |    +---------+    |   +----------+      |
                              +------ Cm1 --------|---------------------+
                                                  +------ Cm2 ----------+

 davrin_bias: beta multiplier with start-up, cascode biases, vref with its filter
```

| Cell | Source | What it holds |
|---|---|---|
| davrin_bias | xschem/davrin_bias.sch | weak-inversion beta multiplier on res_xhigh_po with a DC start-up, a mirror of four units a side and a cascode on vbn, 13 pF from vbp to vdd, cascode and clamp biases, vref = 0.30 V behind a 33 MOhm, 60 pF filter, whose start-up bypass a supply check arms and re-arms |
| davrin_ota | xschem/davrin_ota.sch | PMOS-input folded cascode (standard-Vt pair, W/L = 180/2 um, on its own well tied to `tail`), a tail source on vbp, folding sinks in strong inversion over res_high_po with their own diode, Cm1, about 1.8 pF on `iin`, an input clamp that an overload detector switches on, and a thick-oxide upper clamp MUS from `iin` to s4 with its gate on the fold node f2 |
| davrin_fbnet | xschem/davrin_fbnet.sch | Rf in 16 segments over a well tied to `fb`, Cfx, Rc, Rz and Cc in 16 units |
| davrin_core | xschem/davrin_core.sch, layout/davrin_core.tcl | davrin_ota and davrin_fbnet, drawn and extracted; the network's inner nodes (fb, nz, r1 to r15) are named at this level, so the schematic and the extraction agree |
| davrin_gain | xschem/davrin_gain.sch | non-inverting common-source stage (thick-oxide input) into a PMOS mirror, with the clamp that holds `out2` where its sink stays saturated |
| davrin_out | xschem/davrin_out.sch | class-A common-source output stage with a high-Vt source and Cm2 |
| davrin_range | xschem/davrin_range.sch | the 1 MOhm range: R2 (two segments of res_xhigh_po) with its own MIM, a T-switch from R2 to `fb` with its shunt to vraw (vref's unfiltered source) and a 16 um PMOS on R2's side, and 4.06 pF of extra Miller capacitance between `vout` and `out1` through its own T-switch |
| davrin_tia | spice/davrin_tia.spice | the top, with estimated loads for the wires between blocks, which are not drawn; wrappers for the 10 MOhm range, the 1 MOhm range held on, and both with the range's controls brought out |
| davrin_seq | rtl/davrin_seq.sv | the range sequencer, through the stock OpenROAD flow for sky130hd |
| davrin_tia_model | model/davrin_tia.va | Verilog-A model of the transimpedance, bandwidth and noise in both ranges |

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| vdd | supply | 1.7 to 1.9 V | |
| vss | supply | 0 V | substrate |
| iin | input | vref | photodiode cathode |
| vout | output | vref to 1.45 V | rises by 10 MOhm (or 1 MOhm) times the photocurrent; load 2 pF |
| clk | input | 1.8 V logic | host clock for the range sequencer, 1 MHz nominal, at most 1 MHz |
| rst_n | input | 1.8 V logic | asynchronous reset, active low; the 10 MOhm range at once |
| range | input | 1.8 V logic | 1 selects the 1 MOhm range; synchronised inside |
| ready | output | 1.8 V logic | high once the selected range has settled |

## Results

The figures below are worst cases over the lock's corners: tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C, res and cap high) and ff_hot (1.9 V, 85 C, res and cap low). They come from `make datasheet` at commit 835bb3d, which runs `signoff sim signoff/davrin.toml` on every bench at the three corners with davrin_core drawn and extracted (capacitance only) and the other blocks from their schematics, which is what `signoff run` simulates, and again with `--schematic`. doc/datasheet_results.rst, generated by that run, gives every row with its least, typical and greatest value in both columns. Rows marked TC are the same benches with res_xhigh_po's temperature coefficient put back, which ngspice drops. The schematic holds no diode for Rf's well junction, because the extraction gives that capacitance.

| Figure | Limit | Schematic, worst | Extracted, tt | Extracted, worst |
|---|---|---|---|---|
| -3 dB bandwidth, 10 pF | >= 50 kHz | 68.2 kHz (ss_cold) | 90.0 kHz | 66.2 kHz (ss_cold) |
| -3 dB bandwidth, 10 pF, TC | >= 50 kHz | 57.9 kHz (ss_cold) | 90.4 kHz | 56.3 kHz (ss_cold) |
| Peaking, 10 pF, also TC | <= 1 dB | 0 dB | 0 dB | 0 dB |
| Phase margin, 0 to 30 pF | >= 45 deg | 54.6 deg (ff_hot, 30 pF) | 53.9 deg (0 pF) | 52.0 deg (ff_hot, 0 pF) |
| Phase margin, 0 to 30 pF, TC | >= 45 deg | 54.5 deg (ff_hot, 30 pF) | 53.8 deg (0 pF) | 51.2 deg (ff_hot, 0 pF) |
| Phase clear of -180 deg while the loop gain is above one, also TC | >= 5 deg | 9.1 deg (ff_hot, 30 pF) | 9.8 deg (30 pF) | 9.2 deg (ff_hot, 30 pF) |
| Input noise, 100 Hz to 50 kHz, 10 pF, also TC | <= 35 pA rms | 16.3 pA (ff_hot) | 15.4 pA | 16.4 pA (ff_hot) |
| Noise of the bias and vref path | <= 5 pA rms | 3.6 pA (ff_hot) | 3.5 pA | 3.9 pA (ff_hot) |
| Johnson floor of the network | stretch, no limit | 7.5 to 10.8 pA | 9.1 pA | 7.5 to 10.8 pA |
| Input offset, 3 sigma of 30 samples | <= 10 mV | 2.1 mV (ff_hot) | | 1.8 mV (ff_hot) |
| Supply power | <= 60 uW at tt | 51.5 uW | 51.5 uW | |
| Transimpedance, square response | 9.5 to 10.5 MOhm at tt | 10.01 MOhm | 10.01 MOhm | |
| Transimpedance against the network's own resistance | <= 2 % | 0.036 % (ss_cold) | 0.028 % | 0.035 % (ss_cold) |
| Linearity to the 1.45 V top, also at 1.7 V | <= 0.1 % | 0.023 % (ff_hot, 1.7 V) | 0.022 % | 0.022 % (ss_cold) |
| Start-up after a 10 us ramp, to 5 mV | <= 100 us | 68.2 us (ss_cold) | 60.8 us | 70.2 us (ss_cold) |
| Start-up after a 100 us / 1 ms ramp, from its end | <= 100 us | 25.9 / 0 us (ss_cold) | 17.2 / 0 us | 26.6 / 0 us (ss_cold) |
| After a 20 us dip to 1.0 V, from the return | <= 100 us | 60.3 us (ss_cold) | 40.6 us | 62.4 us (ss_cold) |
| Recovery from 1 uA overload, 10 pF, also TC | stretch, <= 50 us | 20.4 us (ss_cold, TC) | 12.9 us | 20.7 us (ss_cold, TC) |
| Recovery from 1 uA overload, 30 pF, TC | <= 50 us | 32.7 us (ss_cold) | 23.4 us | 34.1 us (ss_cold) |
| Excursions after the overload, 10 and 30 pF | <= 3 | 2 (30 pF) | 2 (30 pF) | 2 (30 pF) |
| Supply rejection at 1 kHz, both ranges | >= 60 dB | 63.7 dB (ss_cold, 10 MOhm) | 63.3 dB | 62.4 dB (ss_cold, 10 MOhm) |
| Supply rejection at 10 kHz, both ranges | >= 40 dB | 47.2 dB (ss_cold, 10 MOhm) | 47.7 dB | 45.1 dB (ss_cold, 10 MOhm) |
| Least supply rejection, 100 Hz to 1 MHz, both ranges | >= 20 dB | 23.1 dB (ff_hot, 10 MOhm) | 21.1 dB | 20.5 dB (ff_hot, 10 MOhm, 237 kHz) |
| Current that 10 mV of ripple stands for, 1 kHz / 10 kHz | stretch, no limit | 4.3 / 4.7 pA | 3.1 / 5.3 pA | 4.5 / 6.1 pA |
| Least Vds - Vdsat of the devices meant to be saturated, TC | >= 50 mV | 67.6 mV (ff_hot, 1.7 V) | 89.0 mV | 67.6 mV (ff_hot, 1.7 V) |
| 1 MOhm range: phase margin, 0 to 30 pF, also TC | >= 45 deg | 59.4 deg (ff_hot, 0 pF, TC) | 56.1 deg | 52.3 deg (ff_hot, 0 pF, TC) |
| 1 MOhm range: bandwidth / peaking, 10 pF, also TC | >= 50 kHz / <= 1 dB | 56.3 kHz / 0 dB (ss_cold, TC) | 89.2 kHz / 0 dB | 57.4 kHz / 0 dB (ss_cold, TC) |
| 1 MOhm range: noise against the floor of Rf in parallel with R2 + Ron | <= 1.25 | 1.216 (ss_cold) | 1.199 | 1.223 (ss_cold) |
| 1 MOhm range: transimpedance at tt / against its network | 0.95 to 1.05 MOhm / <= 2 % | 0.9996 MOhm / 0.004 % | 0.9996 MOhm | 0.004 % (ff_hot) |
| 1 MOhm range: linearity to 1.45 V | <= 0.1 % | 0.089 % (ff_hot) | 0.078 % | 0.089 % (ff_hot) |
| Range change: vout from its settled level when ready rises | <= 1 mV | 0.7 uV (ff_hot) | 0.5 uV | 0.7 uV (ff_hot) |
| Range change: gap with both switches open / overlap | >= 1 us / 0 ns | 4.0 us / 0 ns | 4.0 us / 0 ns | 4.0 us / 0 ns |
| Range ratio, 1 MOhm to 10 MOhm | 0.095 to 0.105 | 0.0998 | 0.0998 | 0.0998 (ff_hot) |
| Model against the transistors, bandwidth, both ranges | <= 15 % | 0.84 % (ff_hot, 1 MOhm) | 0.15 % / 0.72 % | 0.15 % / 0.83 % |
| Model against the transistors, noise, both ranges | <= 10 % | 2.6 % / 5.5 % (ff_hot) | 2.8 % / 3.7 % | 2.9 % / 6.1 % (ff_hot) |
| Model's own bandwidth, 10 pF, TC | >= 50 kHz | 57.7 kHz (ss_cold) | 90.3 kHz | 56.2 kHz (ss_cold) |
| Sequencer: failed checks / unknown outputs after reset | 0 / 0 | | 0 / 0 | |
| Flow, slow and fast, 5 % derate: setup / hold slack, route violations | >= 0 / >= 0 ns, 0 | | 57.29 / 0.11 ns, 0 | |

One schematic run gave no value in that run: linearity at ff_hot, whose operating point at the start of its transient fell in one of res_xhigh_po's false states (ngspice's out-of-range error). The run with the core extracted gave its figure. The small-signal benches take their operating point from a seeded power-up (below), and the transient benches do not yet.

Every small-signal bench (ac, loop, noise, psrr, their 1 MOhm and TC copies, the core's loop and the model's block runs) runs through benches/tc_run.py, which first powers the circuit up in a 400 us transient, checks that every node lies within 1 V of the rails and that vout has come to rest, and gives the settled node voltages to the bench's own deck as nodesets. Without that, plain Newton, source stepping and gmin stepping each landed in false states of res_xhigh_po at one corner or another once the input pair had its own well (doc/failures/65-false-points-after-op.rst). Each analysis after the first in a deck starts afresh (`reset`), so it takes the same path.

The noise figures include the Johnson noise of every res_xhigh_po, which the noise bench adds with current sources because the PDK's model of that resistor is silent in ngspice. At tt the bench's own breakdown gives 11.9 pA for the OTA (8.4 pA of it the input pair), 9.1 pA for Rf, 3.5 pA for the bias and vref path, 0.7 pA for the rest of the network and 0.2 pA for the gain and output stages (extracted core). In the 1 MOhm range the noise bench noise_range gives 35.4 pA at tt against a floor of 29.5 pA for Rf in parallel with R2 + Ron, of which the OTA is 16.1 pA and the vref path 12.3 pA.

The kit gives two temperature coefficients for res_xhigh_po's body: the combined models' -2.47e-3/K at 2000 Ohm/sq, and the libs.ref model's -1.47e-3/K at nominal. The TC benches, the model bench and the datasheet's sweeps restore the larger one, because it raises Rf most at -40 C, which is the bandwidth's worst case.

![Transimpedance at the three corners](doc/transimpedance.png)

![Loop gain at tt for 0 to 30 pF](doc/loop_gain.png)

Both plots are made by `make plots` (scripts/plots.py, which needs matplotlib), which runs the ac bench at the three corners and the loop bench at tt with the core extracted.

## Saturation margin

The margin bench (benches/margin.py with benches/margin.sp) reads Vds - Vdsat of every device that is meant to be saturated in the bias, the OTA, the gain stage and the output stage, in one transient with res_xhigh_po's temperature coefficient restored. It reads the dark state at 300 us, the instant at which a slow ramp of light takes vout through 1.45 V, and the state with the input clamp holding a 1 uA overload at its end. Vdsat is BSIM4's own, so in weak inversion it is about two thermal voltages. The drawn core's fingers are mapped to their schematic devices by model and terminal nets, and each device's least finger counts. The tables at the top of the script say which devices each condition judges. With the clamp active the loop is open and the pair is steered wholly to M1, whose sink takes 5.9 uA of the 9 uA tail, so M1 leaves saturation there by design; only the bias, the tail source, M1's sink and its bias, and the gain stage's sink are judged there, and the clamp's replica diode MB12 is judged only there, because MDET takes its current in normal operation.

The rows margin (50 mV at every corner) and margin_low_supply (ff_hot at 1.7 V) are met. In `make datasheet` at 835bb3d (core extracted) the least is 89.0 mV at tt, 73.7 mV at ss_cold (the bias), 69.4 mV at ff_hot and 67.6 mV at ff_hot and 1.7 V, the last two set by the gain stage's sink with the clamp active. The folding sinks got there with fingers of 1.28 um (was 0.85) over 62 um of degeneration (was 72.5), and MB2's cascode MC2 with its gate on vbn (doc/failures/62-devices-out-of-saturation.rst gives the first figures).

## The 1 MOhm range

R2 (two 166.65 um segments of res_xhigh_po) is switched in beside Rf through a T-switch on its driven side, so no switch touches `iin` and Rf stays connected in both ranges. It carries its own MIM of 3.09 pF, with R2 C2 equal to (Rc + Rz) Cc, so the one Rc-Rz-Cc network keeps both ranges flat. R2 + Ron is 1.052 MOhm at tt for this design's Rc of 48 kOhm, and the transmission gates have at most 2.9 kOhm at ss_cold (DC runs of davrin_range alone, schematic). With the range off, R2's far end floats and the T's middle node is held on vraw, vref's unfiltered source in davrin_bias, so R2 adds no Johnson current and a leak through the off switch in an overload stays out of vref's filter. The range also switches in 4.06 pF of Miller capacitance between `vout` and `out1`, which cuts ft about five times and holds the loop's margin against R2's larger feedback capacitance (DR24). Every row of the 10 MOhm range is run with the range present and off. The PMOS of the T on R2's side is 16 um wide, because its gate and well on vdd couple into r2b, which C2 holds to `iin`; that keeps the 10 MOhm range's supply rejection and leaves the range's linearity at 0.089 % at ff_hot (doc/failures/67-range-wells-on-the-loop.rst).

| (series_on, shunt_on) | State |
|---|---|
| (0, 1) | 10 MOhm range |
| (1, 0) | 1 MOhm range |
| (0, 0) | the gap between, and reset |
| (1, 1) | illegal |

## The range sequencer

rtl/davrin_seq.sv synchronises `range` with two flops. On a change, the closed device opens first, both stay open for 4 clocks, and then the other closes. `ready` rises 64 clocks after that close, and falls at once whenever the raw request differs from the applied range, also with the clock stopped.

`rst_n` drives only a reset synchroniser of two flops, and their output resets the rest of the logic. Because `rst_n` clears both flops directly, the reset is asserted at once, so a reset opens both devices at once, also with the clock stopped. The release reaches the rest on the second clock edge after `rst_n` rises, and the shunt closes after the gap, on the sixth edge. At 1 MHz the shunt opens on the third edge after a request, the series device closes on the seventh, and `ready` rises 70.2 us after the request. After a reset released at 2.3 us, the shunt closes at 7.5 us and `ready` rises at 71.5 us. These figures are from `signoff sim signoff/davrin.toml switch_range --corner tt` (the flow's gate netlist in d_cosim, the core extracted, the other blocks from their schematics). That bench has not been run at ss_cold and ff_hot since the synchroniser was added. At transistor level, `python3 scripts/seq_gates.py --corner tt` (part of `make seq-gates`) gives a gap of 4.0 us both ways, no crossing of the two controls, and `series_on` below half the supply 1.42 ns after `rst_n` falls in the 1 MOhm range. It was not run at ss_cold and ff_hot.

The flow's SDC exempts only the release of `rst_n` at the synchroniser's two flops, and gives the reason beside it. The release from the second flop to the rest is timed like any other path (removal slack 0.36 ns at the fast corner in the flow's final report). The assertion goes through the flops' clear, which OpenSTA does not time by default, so it is checked in the gate netlist's simulation only. In `signoff sim signoff/davrin.toml flow` the worst setup slack is 57.29 ns (slow corner), the worst hold slack 0.11 ns (fast corner, from the first synchroniser flop to the second), and the router leaves 0 violations. In `signoff sim signoff/davrin.toml logic` the testbench, the reset test and the gate netlist give 0 failures and 0 unknown outputs.

The logic bench runs a self-checking testbench on the RTL and on the flow's gate netlist in Icarus, a reset test that fails on any unknown output, and the RTL in d_cosim against the Verilog-A model. The testbench keeps its own two-flop copy of the request synchroniser, and fails when `ready` is high while the applied range differs from that copy, or less than 64 clocks after the copy or the switches last changed. Two planted faults must fail it: seq_no_gap (no gap between the devices, 670 failures) and seq_ready_ignores_sync (`ready` from the raw request and the switches alone, 4 failures), both in a copy of the tree patched by hand and run with benches/logic.py. The switch_range bench runs the flow's gate netlist in d_cosim against the transistor-level circuit at every corner. `make flow` takes the sequencer through the stock OpenROAD flow for sky130hd (scripts/flow.py), timed at a 100 ns clock at the slow and fast corners with a 5 % derate, and `make seq-gates` runs its gate netlist as kit transistors at the three corners, outside CI.

## The model

model/davrin_tia.va is written as its equations: a forward amplifier with a dominant pole, a complex pair and a right-half-plane zero, Rf as 16 sections with its well capacitance, Cf,eff, Rc, Rz, Cc, the 1 MOhm range's elements, and input-referred noise for the OTA (white and 1/f), the vref path and every resistor. The model bench (benches/model.py) fits it at each corner from block runs of the transistors with the resistor's temperature coefficient restored (the loop broken at Rc's vout end, the network beside the OTA, the OTA's and vref's noise), and compares it with the transistors at 10 pF. doc/records.rst holds the long records made on the model by `make records`.

## The drawn core

![davrin_core as drawn](doc/davrin_core_layout.png)

layout/davrin_core.tcl draws davrin_core with Magic's device generators for the kit and hand-placed straight wires. The input pair is common-centroid in one row with dummies at its ends (D A B B A D). The row has an n-well of its own, apart from every well on vdd and tied to `tail`, and the dummies have their gates, sources and drains on that well, so they are off. `tail` is labelled on its trunk, so the extraction names it as the schematic does. The folding sinks and their diode share one centroid in an interleaved array, and the cascodes and mirrors are interdigitated. The sinks' fingers are 1.28 um wide, in the schematic too, because the generator centres each finger on the 5 nm grid and a 1.275 um finger came out at 1.28 um (doc/failures/63-finger-off-the-grid.rst). The upper input clamp MUS, a thick-oxide NMOS, has a row of its own between the lower clamp's row and the pair's, inside the generator's own ring of thick-oxide p-tap, because a ring drawn around it by the script gives Magic's GDS an HVI layer on which the device's cell and the core disagree (doc/failures/73-thick-oxide-ring.rst). The PMOS cascodes and the mirror, now 24/2 um in 6 fingers each, take the top row. The 16 segments of Rf stand side by side over one n-well tied to `fb`, with a dummy at each end and no metal over them. The sinks' degeneration resistors sit in one row of res_high_po with dummies, and Cc is 16 units on one vss plate. `make layout` writes the GDS under build/ and the picture above (from layout/picture.py). It fails on any line of Magic's log that layout/magic_log.py does not know to be harmless, on a parameter that the kit's generator does not take, and on a device whose own layer does not span the size asked.

`iin`'s wiring is kept off vdd. Its trunk is the first in the channel, between Rc's vss ring and the vss trunk, and vdd's is the last, beside the rows. The lower input clamp, whose vdd and `iin` buses lie side by side, is placed first in its row, so those buses are short. MUS is first in its row too, so its drain's bus on `iin` is no longer than the lower clamp's (17.6 um of metal2 against 18.3 um), and it runs between the row's vss and s4 buses. Its gate bus on f2, 10.9 um long, lies just below the pair's f2 bus, and neither trunk grows, because the rows on both sides already reach them. In the netlist of `signoff extract signoff/davrin_core.toml`, `iin` has 1.02 fF of wiring to vdd and 0.52 fF to f2. The layout before MUS was added had 0.95 fF to vdd, and the one before the pair got its tail well 28.7 fF. With the pair's well on vdd, M1's gates had added 450 fF more to vdd (BSIM4's gate to body capacitance at the operating point of the psrr deck at tt). The devices add a few aF, from the lower clamp's drain to its source. On the layout with the tail filter, a copy of the psrr deck at tt with 28.7 fF put back between `iin` and vdd gave 9.9 dB less at 1 kHz.

The supply rejection of the whole circuit on this layout is in the results above; `make datasheet` at 835bb3d gives 62.4 dB at 1 kHz, 45.1 dB at 10 kHz (both at ss_cold) and a least of 20.5 dB at 237 kHz (ff_hot) in the 10 MOhm range, and at least 30.5 dB in the 1 MOhm range. The layout with the tail filter drawn had a least of 18.1 dB at tt (doc/failures/64-least-supply-rejection-extracted.rst).

`signoff run signoff/davrin_core.toml` checks the core on its own: zero errors in Magic's full DRC and in KLayout's deck, an LVS match, the loop margin on the extracted core, and no fault in the resistors' bodies and Rf's chain (the bench bodies, which compares the extracted netlist with the schematic, because signoff's LVS does not). On this layout `signoff run signoff/davrin_core.toml --only drc,lvs` gives zero errors in both decks and a match of 68 devices and 12 ports, `signoff sim signoff/davrin_core.toml bodies --corner tt` finds 0 faults, and the core is 170.5 x 219.3 um (37,396 um2, signoff's figure davrin_core.area_um2). The whole run is part of `.ci/run` (below).

The loop margins below are from `signoff sim signoff/davrin_core.toml loop` at each corner on this layout (extracted core).

| Loop margin, extracted core | 0 pF | 3 pF | 10 pF | 30 pF |
|---|---|---|---|---|
| tt | 53.9 deg | 66.4 deg | 67.6 deg | 56.6 deg |
| ss_cold | 54.7 deg | 66.3 deg | 68.2 deg | 58.6 deg |
| ff_hot | 52.0 deg | 66.2 deg | 66.9 deg | 54.6 deg |

The same runs give a least clearance of the phase from -180 deg of 9.8 deg (tt), 10.4 deg (ss_cold) and 9.2 deg (ff_hot), each at 30 pF.

Its two planted faults tie Rf's well to vss and leave its tie to `fb` out. signoff's LVS passes both, and the bench bodies finds 16 and 18 faults in them (`signoff run signoff/davrin_core.toml --only faults` on this layout). On an earlier layout, the loop alone caught the first only by about 1 deg at ff_hot and 30 pF. scripts/fault_patches.py writes both patches from the Magic script, and `make fault-patches` writes them again after a change to it. doc/extraction.rst describes the check, and the MIMs' metal3 to metal4 overlap that Magic adds to every extracted row (`make mim-overlap`).

The crossings of the ranges (ss at 1.7 V and -40 C, ff at 1.7 V and 85 C, and the resistors and capacitors against the process) were run once with `make crossings` on the present circuit, and doc/crossings.rst records what it printed. Every block kept working there, and every row that holds there was met.

## Running it

Davrin needs the SKY130 PDK under `$PDK_ROOT` (/opt/pdk unless set), ngspice (with d_cosim and Icarus's ivlng), xschem, Magic, KLayout, OpenVAF, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (/opt/orfs/flow unless set), Python 3 with numpy, pytest and matplotlib, and `signoff`, the project's sign-off tool. `signoff` judges what the project builds and prints one verdict on its last line, and only SIGNOFF PASS is signed off. `.ci/run` installs the Python packages and checks that the tools are there.

On a clean clone of 69c9526 with an empty HOME and `FLOW_HOME` unset (8 cores), `make sim` took 22 s and `.ci/run` took 13 min 19 s.

| Command | What it does |
|---|---|
| `make sim` | builds the netlists, the subcircuits, the drawn core and the model from their sources (not the flow) and runs the main job, the square response at tt, printing the transimpedance |
| `make check` | builds everything, runs the tests, then `signoff run` on every configuration in signoff/ (signoff/davrin.toml and signoff/davrin_core.toml), and prints `signoff/pending` |
| `make datasheet` | the datasheet's sweeps, curves and results table (scripts/datasheet.py), outside CI; `python3 scripts/datasheet.py psrr` makes the supply-rejection part alone |
| `make records` | the long records on the model, outside CI |
| `make crossings` | each block's shortest bench at the crossings of the ranges, outside CI |
| `make seq-gates` | the sequencer's gate netlist as kit transistors at the three corners, outside CI |
| `make mim-overlap` | the worst case of each small-signal row again without the MIMs' metal overlap (scripts/mim_overlap.py), outside CI |
| `make fault-patches` | the core's planted layout faults written again from layout/davrin_core.tcl |

`make netlists`, `make subcircuits`, `make layout`, `make model` and `make flow` build the parts on their own. While working, one bench at one corner is run with `signoff sim signoff/davrin.toml BENCH --corner tt`.

Every generated picture and results file (doc/datasheet_*, doc/records*, doc/transimpedance.png, doc/loop_gain.png and doc/davrin_core_layout.png) names the commit that it was made at, in a footer or a line of text, and adds "tree modified" when the working tree differed from that commit in anything but those generated files (scripts/stamp.py). A generator fails outside a git repository.

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/ | leaf schematics and their symbols |
| spice/ | the hand-written top level |
| layout/ | the Magic script of the drawn core, the check of Magic's log and the script of its picture |
| benches/ | ngspice decks, the Johnson noise sources, the measurement code, the runner for the TC benches and the check of resistor bodies |
| signoff/ | the two configurations, the locked limits (equal copies) and the pending list |
| crossings/ | the configuration of the crossing runs, outside CI |
| datasheet/ | the configuration of the datasheet's sweeps, outside CI |
| model/ | the Verilog-A model |
| rtl/ | the range sequencer and its testbenches |
| tests/ | tests of the measurements and bench pieces, with their cases and the planted faults |
| scripts/ | the crossing runner, the plots, the datasheet's sweeps, the long records, the stamp of generated files, the flow, the gate netlist's conversion to SPICE, the MIM overlap runs and the layout faults' patches |
| doc/ | the datasheet, the design review table, the crossing runs, the long records, what signoff does not see in the drawn core and the notes on design failures |
