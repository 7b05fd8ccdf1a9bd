"""The saturation-margin bench: device mapping, the conditions' instants and the least margin."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import margin  # noqa: E402
import measure  # noqa: E402
from margin import Finger, MarginError  # noqa: E402
from measure import MeasureError  # noqa: E402
from test_benches import ngspice  # noqa: E402

ARGS = ["--dark", "300e-6", "--top", "1.45", "--clamp", "2.6e-3", "--window", "100e-6"]
TOP_AT = 1.2e-3
VDD = 1.8


# rawfile writer

def write_raw(path, columns):
    """An ASCII rawfile as ngspice's write command makes it, @ vectors wrapped in v()."""
    names = list(columns)
    points = len(columns["time"])
    lines = ["Title: * synthetic", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    for index, name in enumerate(names):
        shown = f"v({name})" if name.startswith("@m") else f"i({name})" if name.startswith("@") else name
        lines.append(f"\t{index}\t{shown}\tvoltage")
    lines.append("Values:")
    for point in range(points):
        values = [columns[name][point] for name in names]
        lines.append(f" {point}\t{values[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in values[1:]]
    Path(path).write_text("\n".join(lines) + "\n")


def working_nodes(time):
    """Dark to 300 us, vout through 1.45 V at TOP_AT, the clamp from 2.4 ms with iin at 0.1 V."""
    slope = (1.45 - 0.3) / (TOP_AT - 300e-6)
    vout = np.where(time < 300e-6, 0.3, np.minimum(0.3 + slope * (time - 300e-6), 1.75))
    vout = np.where(time >= 2.4e-3, 1.79, vout)
    iin = np.where(time >= 2.4e-3, 0.1, 0.3)
    return {
        "time": time,
        "v(vout)": vout,
        "v(iin)": iin,
        "v(xdut.xtia.vref)": np.full(time.size, 0.3),
        "v(xdut.xtia.out1)": np.where(time >= 2.4e-3, 0.15, 0.86),
        "v(xdut.xtia.out2)": np.where(time >= 2.4e-3, 0.25, 0.6),
        "i(vsup)": np.full(time.size, -28e-6),
        "@ilight[current]": np.clip((time - 300e-6) * 1.25e-4, 0, 250e-9),
    }


TIME = np.linspace(0.0, 2.6e-3, 2601)

# margin in V of each device at dark, top and clamp; the PMOS pair has two
# fingers, one drawn the other way round, and the second finger is the worse
DEVICES = {
    ("davrin_ota", "M1"): ("pfet_01v8_lvt", ((0.40, 0.30, -0.20), (0.38, 0.28, -0.25))),
    ("davrin_ota", "M3"): ("nfet_01v8", ((0.07, 0.02, 0.30),)),
    ("davrin_bias", "MB1"): ("nfet_01v8", ((0.12, 0.12, 0.12),)),
    ("davrin_gain", "M2"): ("pfet_01v8", ((0.50, 0.01, -0.40),)),
}
VDSAT = 0.1
CLAMPED = {"davrin_bias": ("MB1",), "davrin_ota": ("M1", "M3")}


def device_columns(devices, time):
    """Each finger's vds and vdsat, held at the wanted margin through each condition's span."""
    columns, fingers = {}, {}
    for number, ((block, name), (kind, levels)) in enumerate(devices.items()):
        fingers[(block, name)] = []
        for index, (dark, top, clamp) in enumerate(levels):
            sign = 1 if index % 2 == 0 else -1
            finger = Finger(f"xdut.x{number}.x{index}", f"sky130_fd_pr__{kind}", sign)
            wanted = np.where(time < 0.7e-3, dark, np.where(time < 2.0e-3, top, clamp))
            # vdsat moves too, so a margin read from vds alone is wrong
            vdsat = VDSAT + 0.01 * index + 1e-6 * time / time[-1]
            columns[finger.vector("vdsat")] = vdsat
            columns[finger.vector("vds")] = sign * (wanted + vdsat)
            fingers[(block, name)].append(finger)
    return columns, fingers


def run_figures(tmp_path, devices, counted):
    columns, fingers = device_columns(devices, TIME)
    write_raw(tmp_path / "margin.raw", working_nodes(TIME) | columns)
    found, lines = margin.figures(tmp_path / "margin.raw", fingers, VDD, margin.parser().parse_args(ARGS), counted)
    return dict(found), lines


# known answers

@pytest.mark.parametrize("reverse", [False, True])
def test_least_margin_in_each_condition(tmp_path, reverse):
    devices = dict(reversed(DEVICES.items())) if reverse else DEVICES
    judged = {"davrin_ota": ("M1", "M3"), "davrin_bias": ("MB1",), "davrin_gain": ("M2",)}
    counted = {"dark": judged, "top": judged, "clamp": CLAMPED}
    if reverse:
        counted = {condition: dict(reversed(table.items())) for condition, table in counted.items()}
    found, lines = run_figures(tmp_path, devices, counted)
    assert found["margin_dark_mv"] == pytest.approx(70.0, abs=1e-3)
    assert found["margin_top_mv"] == pytest.approx(10.0, abs=1e-3)
    # gain M2 is worse with the clamp, but not counted there
    assert found["margin_clamp_mv"] == pytest.approx(-250.0, abs=1e-3)
    assert found["margin_mv"] == pytest.approx(-250.0, abs=1e-3)
    assert "least margin 70.0 mV at davrin_ota M3 (dark)" in lines
    assert "least margin 10.0 mV at davrin_gain M2 (top)" in lines
    assert "least margin -250.0 mV at davrin_ota M1 (clamp)" in lines
    assert any(line.startswith("not judged (clamp, mV): davrin_gain M2 -400.0") for line in lines)


@pytest.mark.parametrize("worse", ["M1", "M3"])
def test_either_device_can_set_the_least(tmp_path, worse):
    devices = {("davrin_ota", "M1"): ("pfet_01v8_lvt", ((0.2, 0.2, 0.2),)),
               ("davrin_ota", "M3"): ("nfet_01v8", ((0.2, 0.2, 0.2),))}
    kind, _ = devices[("davrin_ota", worse)]
    devices[("davrin_ota", worse)] = (kind, ((0.05, 0.2, 0.2),))
    table = {"davrin_ota": ("M1", "M3")}
    found, lines = run_figures(tmp_path, devices, {"dark": table, "top": table, "clamp": table})
    assert found["margin_dark_mv"] == pytest.approx(50.0, abs=1e-3)
    assert found["margin_top_mv"] == pytest.approx(200.0, abs=1e-3)
    assert f"least margin 50.0 mV at davrin_ota {worse} (dark)" in lines


def test_least_of_empty_table_fails():
    with pytest.raises(MarginError):
        margin.least({}, {})
    with pytest.raises(MarginError, match="no margin for davrin_ota M9"):
        margin.least({("davrin_ota", "M1"): 0.1}, {"davrin_ota": ("M1", "M9")})


# the conditions' instants

def nodes_of(columns):
    return {name: columns[vector] for name, vector in margin.NODES.items()}


def test_instants_of_the_three_conditions():
    at = margin.instants(TIME, nodes_of(working_nodes(TIME)), VDD, 300e-6, 1.45, 2.6e-3, 100e-6)
    assert at["dark"] == 300e-6 and at["clamp"] == 2.6e-3
    assert at["top"] == pytest.approx(TOP_AT, abs=1e-9)


def test_crossing_is_interpolated_and_rising_only():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([2.0, 1.0, 0.0, 1.0, 3.0])
    # the fall through 1.45 between 0 and 1 is not a crossing
    assert margin.crossing(time, values, 1.45, 0.0) == pytest.approx(3.225)
    with pytest.raises(measure.CircuitFailure):
        margin.crossing(time, values, 3.5, 0.0)


def test_vout_that_never_reaches_the_top_fails():
    columns = working_nodes(TIME)
    columns["v(vout)"] = np.minimum(columns["v(vout)"], 1.4)
    with pytest.raises(measure.CircuitFailure, match="never rises"):
        margin.instants(TIME, nodes_of(columns), VDD, 300e-6, 1.45, 2.6e-3, 100e-6)


@pytest.mark.parametrize("change, match", [
    ("drift", "still moves"),
    ("rail", "leaves the rails"),
    ("loop", "iin - vref"),
    ("clamp", "iin with the input clamp active still moves"),
])
def test_condition_outside_its_working_state_fails(change, match):
    columns = working_nodes(TIME)
    if change == "drift":
        columns["v(vout)"] = columns["v(vout)"] + np.where(TIME < 300e-6, 0.02 * TIME / 300e-6, 0.02)
    elif change == "rail":
        columns["v(iin)"] = np.where(TIME > 1e-3, 250.0, columns["v(iin)"])
    elif change == "loop":
        columns["v(iin)"] = np.where((TIME > 0.4e-3) & (TIME < 2.4e-3), 0.31, columns["v(iin)"])
    else:
        columns["v(iin)"] = np.where(TIME >= 2.4e-3, 0.1 - 100.0 * (TIME - 2.4e-3), columns["v(iin)"])
    with pytest.raises(measure.CircuitFailure, match=match):
        margin.instants(TIME, nodes_of(columns), VDD, 300e-6, 1.45, 2.6e-3, 100e-6)


def test_windows_outside_the_run_fail():
    with pytest.raises(MarginError, match="no settled window"):
        margin.instants(TIME, nodes_of(working_nodes(TIME)), VDD, 300e-6, 1.45, 3.0e-3, 100e-6)


# mapping of extracted fingers to schematic devices

def mapping(listed, extracted=None):
    reference = margin.flatten(margin.subcircuits(margin.schematic_text(CASES / "margin_schematic.spice")),
                               "davrin_core")
    text = extracted if extracted is not None else (CASES / "margin_extracted.spice").read_text()
    simulated = margin.flatten(margin.subcircuits(text), "davrin_core")
    return margin.map_devices(reference, simulated, listed, "xdut.xtia.xcore")


def test_schematic_nets_are_named_as_magic_names_them():
    reference = margin.flatten(margin.subcircuits(margin.schematic_text(CASES / "margin_schematic.spice")),
                               "davrin_core")
    m1 = next(device for device in reference if device.name == "M1")
    assert (m1.path, m1.block) == ("xota.xm1", "davrin_ota")
    assert (m1.drain, m1.gate, m1.source, m1.body) == ("xota_f1", "iin", "xota_tail", "vdd")
    assert m1.model == "sky130_fd_pr__pfet_01v8_lvt"
    # resistors are no MOS
    assert sorted(device.name for device in reference) == ["M1", "M3", "M4", "MD", "MDP", "MT"]


def test_fingers_map_to_their_devices_either_way_round():
    listed = [("davrin_ota", name) for name in ("MT", "M1", "M3", "M4", "MD", "MDP")]
    fingers, unmatched = mapping(listed)
    signs = {name: sorted((finger.instance, finger.sign) for finger in fingers[("davrin_ota", name)])
             for _, name in listed}
    assert signs["MT"] == [("xdut.xtia.xcore.x0", 1), ("xdut.xtia.xcore.x1", -1)]
    assert signs["M1"] == [("xdut.xtia.xcore.x2", 1), ("xdut.xtia.xcore.x3", -1)]
    assert signs["M3"] == [("xdut.xtia.xcore.x5", 1), ("xdut.xtia.xcore.x6", -1)]
    assert signs["M4"] == [("xdut.xtia.xcore.x7", -1), ("xdut.xtia.xcore.x8", 1)]
    assert signs["MD"] == [("xdut.xtia.xcore.x9", 1)]
    assert signs["MDP"] == [("xdut.xtia.xcore.x10", -1)]
    assert [device.path for device in unmatched] == ["x4"]
    finger = fingers[("davrin_ota", "M1")][0]
    assert finger.vector("vds") == "@m.xdut.xtia.xcore.x2.msky130_fd_pr__pfet_01v8_lvt[vds]"


def test_unlisted_devices_are_left_out():
    fingers, _ = mapping([("davrin_ota", "M3")])
    assert list(fingers) == [("davrin_ota", "M3")] and len(fingers[("davrin_ota", "M3")]) == 2


def test_listed_device_with_no_instance_fails():
    text = (CASES / "margin_extracted.spice").read_text()
    text = "\n".join(line for line in text.splitlines() if not line.startswith(("X7 ", "X8 ")))
    with pytest.raises(MarginError, match="no simulated instance of davrin_ota M4"):
        mapping([("davrin_ota", "M3"), ("davrin_ota", "M4")], text)


def test_instance_on_the_wrong_net_matches_nothing():
    text = (CASES / "margin_extracted.spice").read_text().replace("X9 xota_vbs xota_vbs vss", "X9 xota_vbs xota_f1 vss")
    with pytest.raises(MarginError, match="no simulated instance of davrin_ota MD"):
        mapping([("davrin_ota", "MD")], text)


def test_listed_device_missing_from_the_schematic_fails():
    with pytest.raises(MarginError, match="no schematic device davrin_ota M9"):
        mapping([("davrin_ota", "M3"), ("davrin_ota", "M9")])


def test_instance_matching_two_devices_fails(tmp_path):
    schematic = (CASES / "margin_schematic.spice").read_text().replace(
        "XMD vbs", "XM3B f1 vbs vss vss sky130_fd_pr__nfet_01v8 L=10 W=2 nf=2\nXMD vbs")
    reference = margin.flatten(margin.subcircuits(margin.uncommented(schematic)), "davrin_core")
    simulated = margin.flatten(margin.subcircuits((CASES / "margin_extracted.spice").read_text()), "davrin_core")
    with pytest.raises(MarginError, match="x5 matches 2 schematic devices"):
        margin.map_devices(reference, simulated, [("davrin_ota", "M3")], "xdut")


def test_tables_name_devices_of_the_schematics():
    # every device of the tables is in today's schematics, as its own single instance
    text = "\n".join(margin.schematic_text(ROOT / "build" / "xschem" / f"{cell}.spice") for cell in margin.CELLS)
    fingers, notes = margin.device_tables(text, ROOT / "build" / "xschem")
    assert set(fingers) == {(block, name) for block, names in margin.measured().items() for name in names}
    assert all(len(found) == 1 for found in fingers.values())
    assert ("davrin_bias", "MB12") in fingers and ("davrin_bias", "MB12") not in {
        ("davrin_bias", name) for name in margin.SATURATED["davrin_bias"]}


# garbled or missing input

def test_missing_rawfile_fails(tmp_path):
    _, fingers = device_columns(DEVICES, TIME)
    with pytest.raises(MeasureError, match="cannot read"):
        margin.figures(tmp_path / "margin.raw", fingers, VDD, margin.parser().parse_args(ARGS))


def test_garbled_rawfile_fails(tmp_path):
    columns, fingers = device_columns(DEVICES, TIME)
    write_raw(tmp_path / "margin.raw", working_nodes(TIME) | columns)
    text = (tmp_path / "margin.raw").read_text()
    (tmp_path / "margin.raw").write_text(text.replace("e-04\n", "e-O4\n", 1))
    with pytest.raises(MeasureError, match="not a number"):
        margin.figures(tmp_path / "margin.raw", fingers, VDD, margin.parser().parse_args(ARGS))


def test_rawfile_without_a_device_fails(tmp_path):
    columns, fingers = device_columns(DEVICES, TIME)
    dropped = next(iter(columns))
    del columns[dropped]
    write_raw(tmp_path / "margin.raw", working_nodes(TIME) | columns)
    with pytest.raises(MarginError, match="no vector"):
        margin.figures(tmp_path / "margin.raw", fingers, VDD, margin.parser().parse_args(ARGS))


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(MarginError, match="cannot read"):
        margin.device_tables("", tmp_path)


@pytest.mark.parametrize("text, match", [
    (".subckt davrin_core a b\nX1 a\n.ends\n", "no nets"),
    (".subckt davrin_core a b\n.ends\n.subckt davrin_core a b\n.ends\n", "repeated"),
    (".subckt davrin_core a b\nX1 a b c sky130_fd_pr__nfet_01v8 w=1\n.ends\n", "3 terminals"),
    (".subckt other a b\n.ends\n", "no .subckt davrin_core"),
])
def test_garbled_netlist_fails(text, match):
    with pytest.raises(MarginError, match=match):
        margin.flatten(margin.subcircuits(text), "davrin_core")


def test_script_without_its_run_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "margin.py"), *ARGS], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    assert done.returncode == 1 and "SIGNOFF_DIR is not set" in done.stderr and "margin" not in done.stdout
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "margin.py"), "--dark", "-1", *ARGS[2:]],
                          cwd=ROOT, env=env, capture_output=True, text=True)
    assert done.returncode == 2


# sign conventions of the kit's BSIM4 instances

SIGN_DECK = """Vds - Vdsat of the kit's MOS, saturated and in triode, either way round
.lib "{pdk}/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 27
vdd vdd 0 1.8
vgn gn 0 0.8
vgp gp 0 0.6
vdn dn 0 1.0
vdt dt 0 0.05
vpn pn 0 0.5
vpt pt 0 1.75
xna dn gn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xnb 0 gn dn 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xnc dt gn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xpa pn gp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
xpb vdd gp pn vdd sky130_fd_pr__pfet_01v8 w=2 l=1
xpc pt gp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
.control
op
wrdata signs.dat {vectors}
.endc
.end
"""


def test_margin_sign_for_nmos_and_pmos(tmp_path):
    fingers = {
        "nmos saturated": Finger("xna", "sky130_fd_pr__nfet_01v8", 1),
        "nmos saturated, drawn the other way": Finger("xnb", "sky130_fd_pr__nfet_01v8", -1),
        "nmos triode": Finger("xnc", "sky130_fd_pr__nfet_01v8", 1),
        "pmos saturated": Finger("xpa", "sky130_fd_pr__pfet_01v8", 1),
        "pmos saturated, drawn the other way": Finger("xpb", "sky130_fd_pr__pfet_01v8", -1),
        "pmos triode": Finger("xpc", "sky130_fd_pr__pfet_01v8", 1),
    }
    vectors = [finger.vector(part) for finger in fingers.values() for part in ("vds", "vdsat")]
    deck = SIGN_DECK.format(pdk=os.environ.get("PDK_ROOT", "/opt/pdk"), vectors=" ".join(vectors))
    (tmp_path / "deck.sp").write_text(deck)
    ngspice(tmp_path / "deck.sp", tmp_path)
    time, values = measure.read_wrdata(tmp_path / "signs.dat", len(vectors), False, max_rows=1)
    columns = dict(zip(vectors, values))
    margins = margin.margins_at(time, columns, {name: [finger] for name, finger in fingers.items()}, time[0])

    # Vds 1.0 V and Vsd 1.3 V, less a Vdsat of 0.05 to 0.35 V
    assert 0.65 < margins["nmos saturated"] < 0.95
    assert 0.95 < margins["pmos saturated"] < 1.25
    assert margins["nmos saturated, drawn the other way"] == pytest.approx(margins["nmos saturated"], abs=1e-4)
    assert margins["pmos saturated, drawn the other way"] == pytest.approx(margins["pmos saturated"], abs=1e-4)
    # 50 mV across a device with more than 100 mV of Vdsat
    assert -0.35 < margins["nmos triode"] < -0.05
    assert -0.35 < margins["pmos triode"] < -0.05
