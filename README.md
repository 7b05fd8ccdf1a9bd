# Davrin

Davrin is a microwatt photocurrent front end on SKY130 for industrial flame and smoke sensor chips. It is a 10 MOhm transimpedance amplifier that keeps more than 50 kHz of bandwidth behind a 10 pF photodiode, from one 1.7 to 1.9 V supply, at 47 uW at the typical corner.

The feedback resistor is a 3.2 mm serpentine of res_xhigh_po, and its own capacitance puts a pole a few times above the band. Davrin cancels that pole with a matched Rc-Cc low-pass in the feedback path, (Rc + Rz) Cc = Rf Cf,eff, and the series resistor Rz in Cc gives the loop the zero that sets its phase margin, much as a nulling resistor does in Miller compensation.

Everything here is transistor level, from the PDK's devices. Only SIGNOFF PASS from `signoff` means signed off. The circuit is a first cut at the typical corner with the three corners and mismatch run in CI, so `signoff run` now ends in SIGNOFF OPEN: every row not yet met and every part not yet built stands in `signoff/pending`.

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
| davrin_bias | xschem/davrin_bias.sch | weak-inversion beta multiplier on res_xhigh_po, DC start-up, cascode and clamp biases, vref = 0.30 V behind a 10 MOhm, 20 pF filter with a timed start-up bypass |
| davrin_ota | xschem/davrin_ota.sch | PMOS-input folded cascode (low-Vt pair, W/L = 180/2 um), Cm1, about 1.4 pF on `iin`, input clamp |
| davrin_fbnet | xschem/davrin_fbnet.sch | Rf in 16 segments over a well tied to `fb`, Cfx, Rc, Rz, Cc |
| davrin_core | xschem/davrin_core.sch | davrin_ota and davrin_fbnet, the unit that will be drawn |
| davrin_gain | xschem/davrin_gain.sch | non-inverting common-source stage into a PMOS mirror, with the clamp that holds `out2` off vss |
| davrin_out | xschem/davrin_out.sch | class-A common-source output stage with Cm2 |
| davrin_tia | spice/davrin_tia.spice | the top, with estimated wire loads |

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| vdd | supply | 1.7 to 1.9 V | |
| vss | supply | 0 V | substrate |
| iin | input | vref | photodiode cathode |
| vout | output | vref to 1.45 V | rises by 10 MOhm times the photocurrent; load 2 pF |

## Results

Every figure below is from `signoff run signoff/davrin.toml` on the schematic (no layout is drawn yet), at the corners of the lock: tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C, res and cap high) and ff_hot (1.9 V, 85 C, res and cap low). The worst column names its corner. The rows marked TC are the same benches with res_xhigh_po's temperature coefficient put back, which ngspice drops.

| Figure | Limit | tt | Worst | Run |
|---|---|---|---|---|
| -3 dB bandwidth, 10 pF | >= 50 kHz | 86.3 kHz | 63.7 kHz (ss_cold) | signoff run, schematic |
| -3 dB bandwidth, 10 pF, TC | >= 50 kHz | 86.8 kHz | 53.9 kHz (ss_cold) | signoff run, schematic |
| Peaking, 10 pF | <= 1 dB | 0 dB | 0 dB | signoff run, schematic |
| Phase margin, 0 to 30 pF | >= 45 deg | 55.4 deg (30 pF) | 53.1 deg (ff_hot, 30 pF) | signoff run, schematic |
| Phase margin, 0 to 30 pF, TC | >= 45 deg | 55.3 deg (30 pF) | 52.6 deg (ff_hot, 30 pF) | signoff run, schematic |
| Input noise, 100 Hz to 50 kHz | <= 35 pA rms | 23.2 pA | 25.9 pA (ff_hot) | signoff run, schematic |
| Johnson floor of the network | stretch, no limit | 9.1 pA | 10.8 pA (ff_hot) | signoff run, schematic |
| Input offset, 3 sigma of 30 samples | <= 10 mV | -4.5 mV | -4.9 mV (ss_cold) | signoff run, schematic |
| Supply power | <= 60 uW at tt | 47.3 uW | | signoff run, schematic |
| Transimpedance, square response | 9.5 to 10.5 MOhm at tt | 10.005 MOhm | | signoff run, schematic |
| Transimpedance against the network's own resistance | <= 2 % | 0.10 % | 0.11 % (ss_cold) | signoff run, schematic |
| Start-up to within 5 mV | <= 100 us | 40.6 us | 41.8 us (ss_cold) | signoff run, schematic |
| Recovery from 1 uA overload | stretch, <= 50 us | 41.0 us | 45.1 us (ss_cold) | signoff run, schematic |
| No phase inversion on overload | stretch | none | none | signoff run, schematic |
| OTA gm1 at 10 kHz | printed, no limit | 77.5 uS | 63.4 uS (ss_cold) | signoff run, schematic |
| OTA unity-gain frequency with Cm1 | printed, no limit | 11.5 MHz | 8.3 MHz (ss_cold) | signoff run, schematic |

The noise figures include the Johnson noise of every res_xhigh_po, which the noise bench adds with current sources because the PDK's model of that resistor is silent in ngspice. The loop bench also prints the crossover (1.5 MHz at tt with no input capacitance) and the pole of the network node `fb` (5.3 MHz at tt), from the same run.

![Transimpedance at the three corners](doc/transimpedance.png)

![Loop gain at tt for 0 to 30 pF](doc/loop_gain.png)

Both plots are made by `make plots` (scripts/plots.py, which needs matplotlib) from the run folders of the same `signoff run`.

## Running it

Davrin needs the SKY130 PDK under `$PDK_ROOT`, ngspice, xschem, Python 3 with numpy and pytest, and `signoff`, the project's sign-off tool. `signoff` judges what the project builds and prints one verdict on its last line, and only SIGNOFF PASS is signed off. `.ci/run` installs the packages and checks that the tools are there.

| Command | What it does |
|---|---|
| `make sim` | netlists the schematics and runs the main job, the square response at tt, printing the transimpedance |
| `make check` | runs the tests and `signoff run signoff/davrin.toml`, then prints `signoff/pending` |

`make netlists` writes the leaves' netlists to `build/xschem` from the xschem sources. While working, one bench at one corner is run with `signoff sim signoff/davrin.toml BENCH --corner tt`.

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/ | leaf schematics and their symbols |
| spice/ | the hand-written top level |
| benches/ | ngspice decks, the Johnson noise sources, the measurement code and the runner for the TC benches |
| signoff/ | the configuration, the locked limits (an equal copy) and the pending list |
| tests/ | tests of the measurements and bench pieces, with their cases and the planted fault |
| doc/ | the design review table and the notes on design failures |
