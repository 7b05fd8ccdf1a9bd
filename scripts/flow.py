#!/usr/bin/env python3
"""Take the range sequencer through the kit's stock OpenROAD flow for sky130hd."""

import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = "davrin_seq"
LIB_DIR = "$(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib"

# Slow and fast Liberty just outside the supply and temperature range: the
# slow corner at 1.60 V and -40 C, the fast one at 1.95 V and -40 C.
SLOW_LIB = "sky130_fd_sc_hd__ss_n40C_1v60.lib"
FAST_LIB = "sky130_fd_sc_hd__ff_n40C_1v95.lib"

# The host's clock is at most 1 MHz. We time at 10 MHz so that the slack
# still says something about the logic alone.
PERIOD_NS = 100.0
IO_DELAY_NS = 20.0
DERATE = 0.05
OUTPUT_LOAD_PF = 0.05

SDC = f"""\
current_design {DESIGN}

create_clock -name clk -period {PERIOD_NS} [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

set inputs [list [get_ports range] [get_ports rst_n]]
set_input_delay {IO_DELAY_NS} -clock clk $inputs
set_input_transition 1.0 $inputs

# rst_n is released with no relation to clk, and only the reset synchroniser's
# two flops see it. The first can go metastable on the release, and the second,
# whose D is still the first one's reset value, gives it a clock to settle, so
# their recovery and removal against rst_n are left untimed. Any other pin that
# rst_n reached would still be timed against it. get_pins only warns when
# nothing matches, so the flow stops instead.
set reset_pins [get_pins {{reset_meta_n*/RESET_B reset_sync_n*/RESET_B}}]
if {{[llength $reset_pins] != 2}} {{
    error "expected the reset synchroniser's two RESET_B pins, found [llength $reset_pins]"
}}
set_false_path -from [get_ports rst_n] -to $reset_pins
set_output_delay {IO_DELAY_NS} -clock clk [all_outputs]
set_load {OUTPUT_LOAD_PF} [all_outputs]

set_timing_derate -early {1 - DERATE:.2f}
set_timing_derate -late {1 + DERATE:.2f}
"""

CONFIG = f"""\
export DESIGN_NAME = {DESIGN}
export DESIGN_NICKNAME = {DESIGN}
export PLATFORM = sky130hd

export VERILOG_FILES = {ROOT}/rtl/davrin_seq.sv
export SDC_FILE = {{sdc}}

export CORNERS = slow fast
export SLOW_LIB_FILES = {LIB_DIR}/{SLOW_LIB}
export FAST_LIB_FILES = {LIB_DIR}/{FAST_LIB}
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.5

# some 70 cells (820 um2); the power straps on met4 and met5 need some 30 um of core
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.4
"""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/flow", help="run folder")
    parser.add_argument("--cores", type=int, default=2)
    args = parser.parse_args()

    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        sys.exit("error: FLOW_HOME does not point at OpenROAD-flow-scripts")
    if not os.environ.get("PDK_ROOT"):
        sys.exit("error: PDK_ROOT is not set")

    out = (ROOT / args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    sdc = out / "constraint.sdc"
    config = out / "config.mk"
    sdc.write_text(SDC)
    config.write_text(CONFIG.format(sdc=sdc))

    # a fresh run every time; the stock Makefile's own clean only knows its tree
    for folder in ("results", "logs", "reports", "objects"):
        subprocess.run(["rm", "-rf", str(out / folder)], check=True)

    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={config}", f"WORK_HOME={out}",
               f"NUM_CORES={args.cores}", "finish"]
    start = time.monotonic()
    with open(out / "flow.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    minutes = (time.monotonic() - start) / 60
    print(f"flow: {minutes:.1f} min, exit {result.returncode}, log {out / 'flow.log'}")
    if result.returncode != 0:
        sys.exit(result.returncode)

    results = out / "results" / "sky130hd" / DESIGN / "base"
    missing = [name for name in ("6_final.odb", "6_final.gds", "6_final.v")
               if not (results / name).is_file()]
    if missing:
        sys.exit(f"error: the flow left no {', '.join(missing)} in {results}")


if __name__ == "__main__":
    main()
