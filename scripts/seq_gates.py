#!/usr/bin/env python3
"""Run the sequencer's gate netlist at transistor level in ngspice and check
the switch sequence."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
THRESHOLD = 0.5
CORNERS = {"tt": ("tt", 1.8, 27), "ss_cold": ("ss", 1.7, -40), "ff_hot": ("ff", 1.9, 85)}

DECK = """\
Range sequencer from the flow's gate netlist, transistor level
.lib {kit}/libs.tech/ngspice/sky130.lib.spice {process}
.include {kit}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include {netlist}
.temp {temp}
* With the default tolerances ngspice took 0.3 ns steps across clock edges,
* and flops took the data that their own edge had just launched (tt) or
* changed on the falling edge (ff_hot).
.options trtol=1 reltol=1e-4

vsupply supply 0 {vdd}
rsupply supply vdd 1

* host clock, reset and request with real edges through 100 Ohm; the first
* request comes after ready has risen from the reset, at 71.5 us
vclk clk_source 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clk_source clk 100
vrst rst_source 0 pwl(0 0 2.3u 0 2.302u {vdd} 240.3u {vdd} 240.302u 0)
rrst rst_source rst_n 100
vrange range_source 0 pwl(0 0 75.3u 0 75.302u {vdd} 150.3u {vdd} 150.302u 0 225.3u 0 225.302u {vdd})
rrange range_source range 100

xseq vdd 0 clk rst_n range ready series_on shunt_on davrin_seq
cseries series_on 0 20f
cshunt shunt_on 0 20f
cready ready 0 20f

.control
set num_threads=1
save v(series_on) v(shunt_on) v(ready) v(range) v(rst_n) v(vdd)
tran 1n 245u 0 20n
wrdata gates.dat v(series_on) v(shunt_on) v(ready) v(range) v(rst_n) v(vdd)
.endc
.end
"""


def edges(time, signal, level, rising):
    above = signal > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0] + 1
    return time[index]


def check(path, vdd):
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 12 or table.shape[0] < 1000:
        raise SystemExit(f"error: {path} has {table.shape}, not 12 columns of a transient")
    time = table[:, 0]
    series, shunt, ready, request, reset = (table[:, column] for column in (1, 3, 5, 7, 9))
    high = THRESHOLD * vdd
    problems = 0

    # Where one control falls as the other rises, they cross. Only both above
    # half the supply at once is the illegal state.
    both = (series > high) & (shunt > high)
    print(f"highest crossing of series_on and shunt_on: {np.max(np.minimum(series, shunt)) * 1e3:.1f} mV")
    if np.any(both):
        print(f"FAIL: series_on and shunt_on both high at {time[np.argmax(both)] * 1e6:.4f} us")
        problems += 1

    for name, opened, closed in (("series off to shunt on", edges(time, series, high, False),
                                  edges(time, shunt, high, True)),
                                 ("shunt off to series on", edges(time, shunt, high, False),
                                  edges(time, series, high, True))):
        for start in opened:
            later = closed[closed > start]
            if later.size:
                print(f"{name}: open at {start * 1e6:.3f} us, gap {(later[0] - start) * 1e6:.4f} us")

    requests = np.concatenate([edges(time, request, high, True), edges(time, request, high, False)])
    reset_at = edges(time, reset, high, False)
    rises = edges(time, ready, high, True)
    falls = edges(time, ready, high, False)
    for start in np.sort(requests):
        fall = falls[falls >= start]
        rise = rises[rises > start]
        fall_text = f"{(fall[0] - start) * 1e9:.2f} ns" if fall.size else "never"
        rise_text = f"{(rise[0] - start) * 1e6:.3f} us" if rise.size else "not in the run"
        print(f"request change at {start * 1e6:.3f} us: ready falls after {fall_text}, rises after {rise_text}")
        if not fall.size or fall[0] - start > 50e-9:
            problems += 1
    for start in reset_at:
        series_off = edges(time, series, high, False)
        shunt_on = edges(time, shunt, high, True)
        series_off = series_off[series_off >= start - 1e-9]
        shunt_on = shunt_on[shunt_on >= start - 1e-9]
        if series_off.size and shunt_on.size:
            lead = shunt_on[0] - series_off[0]
            print(f"reset in 1M at {start * 1e6:.3f} us: series_on falls {(series_off[0] - start) * 1e9:.2f} ns "
                  f"and shunt_on rises {(shunt_on[0] - start) * 1e9:.2f} ns after rst_n")
            if lead < 0:
                print("FAIL: shunt_on rose before series_on fell")
                problems += 1
    print(f"problems = {problems}")
    return problems


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--netlist", type=Path, default=ROOT / "build" / "flow" / "davrin_seq.spice")
    parser.add_argument("--no-run", action="store_true", help="check the data of the last run again")
    args = parser.parse_args()

    process, vdd, temp = CORNERS[args.corner]
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A"
    folder = ROOT / "build" / "flow" / f"gates_{args.corner}"
    folder.mkdir(parents=True, exist_ok=True)
    data = folder / "gates.dat"
    if args.no_run:
        if not data.is_file():
            sys.exit(f"error: no {data}")
        sys.exit(1 if check(data, vdd) else 0)

    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "gates.sp").write_text(DECK.format(kit=kit, process=process, netlist=args.netlist.resolve(),
                                                 temp=temp, vdd=vdd))
    data.unlink(missing_ok=True)
    with open(folder / "gates.log", "w") as log:
        run = subprocess.run(["ngspice", "-b", "gates.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if run.returncode != 0 or not data.is_file():
        sys.exit(f"error: ngspice failed (exit {run.returncode}); see {folder / 'gates.log'}")
    sys.exit(1 if check(data, vdd) else 0)


if __name__ == "__main__":
    main()
