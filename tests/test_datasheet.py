"""The datasheet's generated tables and the plots' readers: known answers, refused inputs."""

import os

import pytest

from measure import datasheet, plots
from measure.datasheet import Line, RunError


def write_values(folder, rows):
    path = folder / "spec" / "values.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},dB,extracted" for row, where, value in rows]
    path.write_text("\n".join(lines) + "\n")


def write_log(folder, bench, where, text, name="post.log"):
    path = folder / "spec" / bench / datasheet.run_folder(where) / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_spread_takes_least_typical_and_greatest_in_either_order(tmp_path):
    line = Line("gain", "", ("gain",), "dB", "extracted quad")
    for order in ([("tt", 24.9), ("ss", 22.2), ("ff", 25.3)], [("ff", 25.3), ("ss", 22.2), ("tt", 24.9)]):
        write_values(tmp_path, [("gain", where, value) for where, value in order])
        values = datasheet.read_values(tmp_path)
        assert datasheet.spread(values, line, tmp_path) == (22.2, 24.9, 25.3, 3)


def test_spread_adds_figures_from_run_logs(tmp_path):
    write_values(tmp_path, [("power_tt", "tt", 5.72)])
    write_log(tmp_path, "rx", "ss", "power_mw = 4.10\n")
    write_log(tmp_path, "rx", "ff", "power_mw = 7.24\n")
    line = Line("power", "", ("power_tt",), "mW", "extracted quad", extra=datasheet.rx_extra("power_mw", ("ss", "ff")))
    assert datasheet.spread(datasheet.read_values(tmp_path), line, tmp_path) == (4.10, 5.72, 7.24, 3)


def test_spread_refuses_a_missing_row_or_figure(tmp_path):
    write_values(tmp_path, [("gain", "tt", 24.9)])
    values = datasheet.read_values(tmp_path)
    with pytest.raises(RunError):
        datasheet.spread(values, Line("x", "", ("other",), "dB", "model"), tmp_path)
    write_log(tmp_path, "rx", "tt", "cg_db = 24.9\n")
    with pytest.raises(RunError):
        datasheet.spread(values, Line("x", "", (), "mW", "model", extra=(("rx", "tt", "power_mw"),)), tmp_path)
    with pytest.raises(RunError):
        datasheet.run_figures(tmp_path, "rx", "ss")


def test_sample_folder_names_follow_the_place():
    assert datasheet.run_folder("ss sample 8") == "ss_sample_8"
    assert datasheet.run_folder("ss ck_duty=0.5025 ck_skew=8e-12 sample 10") == "ss_ck_duty_0.5025_ck_skew_8e-12_sample_10"


def test_values_missing_or_garbled_fail(tmp_path):
    with pytest.raises(RunError):
        datasheet.read_values(tmp_path)
    write_values(tmp_path, [("gain", "tt", "n/a")])
    with pytest.raises(RunError):
        datasheet.read_values(tmp_path)
    (tmp_path / "spec" / "values.csv").write_text("a,b\n1,2\n")
    with pytest.raises(RunError):
        datasheet.read_values(tmp_path)


NETLIST = """* two blocks
.subckt leaf a b VSS
xm1 a b VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=1 ps=1
xc1 a VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=20
xr1 a b VSS sky130_fd_pr__res_high_po w=1 l=30
.ends leaf
.subckt drawn a VSS
x1 a VSS half
x2 a VSS half
.ends drawn
.subckt half a VSS
xc1 a VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=10
.ends half
.subckt top a b VSS
x1 a b VSS leaf
x2 b a VSS leaf
x3 a VSS drawn
.ends top
"""


def test_device_areas_and_estimates(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    cells = datasheet.read_subcircuits([str(path)])
    # 10 x 0.5 + 2 x 2.9 of the MOSFET, 200 of the MIM, 30 of the resistor
    assert cells["leaf"][0] == pytest.approx(240.8)
    assert cells["top"][1] == ["leaf", "leaf", "drawn"]
    # drawn 20 x 10 um on 100 um2 of devices: the estimate is twice the device area
    lines = datasheet.areas(cells, ("drawn", (20.0, 10.0)), blocks=("leaf", "drawn"), top="top")
    assert "| leaf | 2 | 241 | 482 | estimate: device area x 2.00 |" in lines
    assert lines[-1].startswith("| receiver | | | 1,163 |")


def test_generated_block_is_replaced_and_a_missing_one_fails():
    begin, end = datasheet.BEGIN.format(name="area"), datasheet.END.format(name="area")
    text = f"before\n{begin}\nold\n{end}\nafter\n"
    assert datasheet.replace_block(text, "area", ["new"]) == f"before\n{begin}\nnew\n{end}\nafter\n"
    with pytest.raises(RunError):
        datasheet.replace_block(text, "characteristics", ["new"])


def test_sample_irr_in_sample_order(tmp_path):
    write_values(tmp_path, [("image_rejection", "ss sample 2", 48.0), ("image_rejection", "ss sample 10", 43.3),
                            ("image_rejection", "ss sample 1", 51.0)])
    assert plots.sample_irr(datasheet.read_values(tmp_path)) == [51.0, 48.0, 43.3]
    write_values(tmp_path, [("image_rejection", "ss", 54.0)])
    with pytest.raises(RunError):
        plots.sample_irr(datasheet.read_values(tmp_path))


def test_transistor_gain_at_20_mhz_is_gain_less_blocker(tmp_path):
    write_log(tmp_path, "rx", "ss", "cg_db = 22.2\nblocker_db = 32.7\n")
    assert plots.transistor_gain(tmp_path, "ss") == pytest.approx((22.2, -10.5))
    write_log(tmp_path, "rx", "ff", "cg_db = 25.2\n")
    with pytest.raises(RunError):
        plots.transistor_gain(tmp_path, "ff")
    assert os.path.basename(plots.OUT) == "plots"
