"""Tests of the datasheet's supply-rejection curves and of the figures it quotes (scripts/datasheet.py)."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet  # noqa: E402
import measure  # noqa: E402

FREQ = np.logspace(2, 6, 161)


def write_psrr(path, freq, gain, zt):
    columns = [freq]
    for vector in (gain, zt):
        columns += [freq, vector.real, vector.imag]
    np.savetxt(path, np.column_stack(columns[1:]), fmt="%.10e")


def rising_supply(path):
    """Ripple gain f / 1 MHz with a quarter turn, light to vout -10 MOhm: 60 dB at 1 kHz, 1 pA there."""
    write_psrr(path, FREQ, 1j * FREQ / 1e6, np.full(FREQ.shape, -1e7 + 0j))


def printed(corner, range1m, least_db=22.0, ripple_pa=1.0):
    return (f"psrr {corner} range1m={range1m}: psrr_1khz_db=60, ripple_1khz_pa={ripple_pa}, psrr_10khz_db=40, "
            f"ripple_10khz_pa=10, psrr_min_db={least_db}, psrr_min_khz=1000, ripple_min_pa=1000\n")


# curves

def test_curves_of_a_known_response(tmp_path):
    rising_supply(tmp_path / "psrr.dat")
    freq, rejection, ripple = datasheet.supply_curves(tmp_path / "psrr.dat")
    at_1k = np.argmin(np.abs(freq - 1e3))
    at_100k = np.argmin(np.abs(freq - 1e5))
    assert rejection[at_1k] == pytest.approx(60.0, abs=1e-6)
    assert rejection[at_100k] == pytest.approx(20.0, abs=1e-6)
    assert ripple[at_1k] == pytest.approx(1e-12, rel=1e-6)
    assert ripple[at_100k] == pytest.approx(100e-12, rel=1e-6)


def test_curves_with_the_vectors_swapped_read_otherwise(tmp_path):
    write_psrr(tmp_path / "psrr.dat", FREQ, np.full(FREQ.shape, -1e7 + 0j), 1j * FREQ / 1e6)
    _, rejection, _ = datasheet.supply_curves(tmp_path / "psrr.dat")
    assert rejection.max() < 0


def test_curves_check_against_the_printed_figures(tmp_path):
    rising_supply(tmp_path / "psrr.dat")
    curves = datasheet.supply_curves(tmp_path / "psrr.dat")
    figures = {"psrr_1khz_db": 60.0, "psrr_10khz_db": 40.0, "psrr_min_db": 0.0,
               "ripple_1khz_pa": 1.0, "ripple_10khz_pa": 10.0}
    datasheet.check_curves(curves, figures, "tt")
    for name, wrong in (("ripple_10khz_pa", 20.0), ("psrr_1khz_db", 40.0), ("psrr_min_db", 6.0)):
        with pytest.raises(datasheet.DatasheetError, match=name):
            datasheet.check_curves(curves, figures | {name: wrong}, "tt")


def test_missing_and_garbled_sweeps_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        datasheet.supply_curves(tmp_path / "none.dat")
    rising_supply(tmp_path / "psrr.dat")
    lines = (tmp_path / "psrr.dat").read_text().splitlines()
    (tmp_path / "garbled.dat").write_text("\n".join(lines[:20] + [lines[20].rsplit(" ", 1)[0]] + lines[21:]))
    with pytest.raises(measure.MeasureError):
        datasheet.supply_curves(tmp_path / "garbled.dat")
    (tmp_path / "nan.dat").write_text("\n".join(lines[:20] + [lines[20].replace(lines[20].split()[1], "nan")]
                                                + lines[21:]))
    with pytest.raises(measure.MeasureError):
        datasheet.supply_curves(tmp_path / "nan.dat")


def test_a_sweep_short_of_the_band_or_silent_fails(tmp_path):
    short = FREQ[FREQ <= 5e5]
    write_psrr(tmp_path / "short.dat", short, 1j * short / 1e6, np.full(short.shape, -1e7 + 0j))
    with pytest.raises(datasheet.DatasheetError, match="does not reach"):
        datasheet.supply_curves(tmp_path / "short.dat")
    write_psrr(tmp_path / "zero.dat", FREQ, np.zeros(FREQ.shape, complex), np.full(FREQ.shape, -1e7 + 0j))
    with pytest.raises(datasheet.DatasheetError, match="zero"):
        datasheet.supply_curves(tmp_path / "zero.dat")


def test_a_run_folder_must_hold_the_extracted_core(tmp_path):
    folder = tmp_path / "spec" / "psrr" / "tt_range1m_0"
    with pytest.raises(datasheet.DatasheetError, match="no run folder"):
        datasheet.psrr_folder(tmp_path, "tt", 0)
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* The cells of bench psrr\n* davrin_core\n.subckt davrin_core vdd\n")
    with pytest.raises(datasheet.DatasheetError, match="extracted"):
        datasheet.psrr_folder(tmp_path, "tt", 0)
    (folder / "cells.spice").write_text("* The cells of bench psrr\n* davrin_core, extracted by Magic\n")
    assert datasheet.psrr_folder(tmp_path, "tt", 0) == folder


# figures printed by signoff sim

def test_printed_figures_of_a_real_run():
    found = datasheet.psrr_figures((CASES / "datasheet_psrr_printed.txt").read_text(), ["tt", "ff_hot"])
    assert sorted(found) == [("ff_hot", 0), ("ff_hot", 1), ("tt", 0), ("tt", 1)]
    assert found[("ff_hot", 0)]["psrr_min_db"] == 22.27
    assert found[("tt", 1)]["ripple_min_pa"] == 2833.8


def test_a_corner_or_range_not_printed_fails():
    text = (CASES / "datasheet_psrr_printed.txt").read_text()
    with pytest.raises(datasheet.DatasheetError, match="ss_cold"):
        datasheet.psrr_figures(text, ["tt", "ss_cold"])
    without = "".join(line + "\n" for line in text.splitlines() if not line.startswith("psrr tt range1m=1"))
    with pytest.raises(datasheet.DatasheetError, match="range1m = 1"):
        datasheet.psrr_figures(without, ["tt"])


def test_a_missing_or_garbled_figure_fails():
    line = printed("tt", 0)
    with pytest.raises(datasheet.DatasheetError, match="psrr_min_db"):
        datasheet.psrr_figures(line.replace(" psrr_min_db=22.0,", "") + printed("tt", 1), ["tt"])
    with pytest.raises(datasheet.DatasheetError, match="unreadable"):
        datasheet.psrr_figures(line.replace("psrr_min_db=22.0", "psrr_min_db=failed") + printed("tt", 1), ["tt"])


# worst cases

@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_of_each_figure_in_either_order(order):
    found = {
        ("tt", 0): {"psrr_1khz_db": 61.0, "psrr_10khz_db": 45.0, "psrr_min_db": 25.0,
                    "ripple_1khz_pa": 0.5, "ripple_10khz_pa": 9.0, "ripple_min_pa": 100.0},
        ("ff_hot", 0): {"psrr_1khz_db": 65.0, "psrr_10khz_db": 41.0, "psrr_min_db": 22.0,
                        "ripple_1khz_pa": 0.8, "ripple_10khz_pa": 6.0, "ripple_min_pa": 200.0},
        ("tt", 1): {"psrr_1khz_db": 70.0, "psrr_10khz_db": 60.0, "psrr_min_db": 30.0,
                    "ripple_1khz_pa": 3.0, "ripple_10khz_pa": 8.0, "ripple_min_pa": 3000.0},
        ("ff_hot", 1): {"psrr_1khz_db": 68.0, "psrr_10khz_db": 62.0, "psrr_min_db": 33.0,
                        "ripple_1khz_pa": 5.0, "ripple_10khz_pa": 7.0, "ripple_min_pa": 2000.0},
    }
    worst = datasheet.worst_psrr(dict(list(found.items())[::order]))
    corners = {range1m: {name: corner for name, (corner, _) in figures.items()} for range1m, figures in worst.items()}
    assert corners[0] == {"psrr_1khz_db": "tt", "psrr_10khz_db": "ff_hot", "psrr_min_db": "ff_hot",
                          "ripple_1khz_pa": "ff_hot", "ripple_10khz_pa": "tt", "ripple_min_pa": "ff_hot"}
    assert corners[1] == {"psrr_1khz_db": "ff_hot", "psrr_10khz_db": "tt", "psrr_min_db": "tt",
                          "ripple_1khz_pa": "ff_hot", "ripple_10khz_pa": "tt", "ripple_min_pa": "tt"}


def test_a_range_with_no_figures_fails():
    found = datasheet.psrr_figures(printed("tt", 0) + printed("tt", 1), ["tt"])
    del found[("tt", 1)]
    with pytest.raises(datasheet.DatasheetError, match="range1m = 1"):
        datasheet.worst_psrr(found)


def test_the_text_quotes_the_worst_corner_and_an_amplified_ripple():
    text = printed("tt", 0, least_db=-5.0, ripple_pa=2.0) + printed("ff_hot", 0, least_db=3.0) \
        + printed("tt", 1, least_db=30.0) + printed("ff_hot", 1, least_db=31.0)
    found = datasheet.psrr_figures(text, ["tt", "ff_hot"])
    written = datasheet.psrr_text(datasheet.worst_psrr(found), datasheet.psrr_rows(), ["tt", "ff_hot"],
                                  "signoff sim", "made at 1a2b3c4")
    assert "made at 1a2b3c4" in written
    assert "worst case over tt and ff_hot" in written
    assert "     - 2 pA (tt)" in written
    assert "-5 dB at 1000 kHz (tt, 10 MOhm range), where ripple reaches vout amplified 1.778 times." in written


# quoted figures

def test_quotes_of_the_extracted_results():
    extracted = {"model_bw_range": [("tt", 0.81), ("ss_cold", 0.2), ("ff_hot", 0.5)],
                 "pm_range": [("tt cin=30p", 61.0), ("tt cin=0p", 60.0), ("ff_hot cin=0p", 56.7)]}
    text = "|model_bw_range greatest|, |model_bw_range tt|, |pm_range least|, |pm_range tt| and |pm_range tt|"
    assert datasheet.quotes(text, extracted) == [
        ".. |model_bw_range greatest| replace:: 0.81 % (tt)",
        ".. |model_bw_range tt| replace:: 0.81 %",
        ".. |pm_range least| replace:: 56.7 deg (ff_hot cin=0p)",
        ".. |pm_range tt| replace:: 60 deg",
    ]


def test_a_quote_of_an_unknown_row_or_a_missing_value_fails():
    with pytest.raises(datasheet.DatasheetError, match="no row"):
        datasheet.quotes("|nokit_row tt|", {"nokit_row": [("tt", 1.0)]})
    with pytest.raises(datasheet.DatasheetError, match="no extracted value"):
        datasheet.quotes("|noise_range_pa tt|", {})
    with pytest.raises(datasheet.DatasheetError, match="at tt"):
        datasheet.quotes("|noise_range_pa tt|", {"noise_range_pa": [("ss_cold", 30.0)]})


def test_the_datasheet_quotes_only_rows_that_exist():
    names = {row["name"] for row in datasheet.rows_of(datasheet.SIGNOFF)}
    quoted = datasheet.QUOTE.findall((ROOT / "doc" / "datasheet.rst").read_text())
    assert quoted, "the datasheet quotes no results"
    assert {name for name, _ in quoted} <= names
