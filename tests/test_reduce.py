"""The extracted quad's finger reduction: known merges, orientation, refused inputs."""

import os

import pytest

from layout import reduce

CASES = os.path.join(os.path.dirname(__file__), "cases", "reduce")


def device_lines(lines):
    return {line.split()[0]: line.split() for line in lines if line.startswith("XR")}


def params(tokens):
    return dict(token.split("=") for token in tokens if "=" in token)


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read().splitlines()


def test_fingers_merge_with_their_areas_on_the_right_side():
    lines, fingers, devices = reduce.reduce_lines(read("fingers.spice"))
    assert (fingers, devices) == (5, 3)
    merged = device_lines(lines)
    switch = [t for t in merged.values() if t[1:4] == ["A", "G", "B"] and params(t)["w"] == "22.5"]
    assert len(switch) == 1
    p = params(switch[0])
    assert p["nf"] == "3"
    # X1 faces the other way: its as (0.5) joins the drain side, its ad (1.0) the source
    assert float(p["ad"]) == pytest.approx(2.0 + 0.5 + 1.0)
    assert float(p["as"]) == pytest.approx(1.0 + 1.0 + 3.0)
    assert float(p["pd"]) == pytest.approx(10.0 + 2.5 + 5.0)
    assert float(p["ps"]) == pytest.approx(5.0 + 5.0 + 15.0)


def test_a_flipped_finger_moves_its_drain_area_to_the_source_side():
    text = read("fingers.spice")
    flipped = [line.replace("X1 B G A", "X1 A G B") if line.startswith("X1 ") else line for line in text]
    lines, _, _ = reduce.reduce_lines(flipped)
    p = params([t for t in device_lines(lines).values() if params(t)["w"] == "22.5"][0])
    # drawn the same way round as the others, X1's ad (1.0) joins the drain side
    assert float(p["ad"]) == pytest.approx(2.0 + 1.0 + 1.0)
    assert float(p["as"]) == pytest.approx(1.0 + 0.5 + 3.0)


def test_other_sizes_lone_devices_and_other_lines_stay():
    lines, _, _ = reduce.reduce_lines(read("fingers.spice"))
    merged = device_lines(lines)
    narrow = [t for t in merged.values() if params(t)["w"] == "4"]
    assert len(narrow) == 1 and "nf" not in params(narrow[0])
    lone = [t for t in merged.values() if t[5] == "sky130_fd_pr__pfet_01v8"]
    assert len(lone) == 1 and params(lone[0])["w"] == "2"
    assert "C0 A VSS 1e-15" in lines
    assert "X4 A B sky130_fd_pr__cap_mim_m3_1 l=10 w=10" in lines
    assert lines[-1] == ".ends"


def test_a_garbled_device_fails():
    with pytest.raises(reduce.NetlistError):
        reduce.reduce_lines(read("garbled.spice"))


def test_a_multiple_or_an_open_subcircuit_fails():
    with pytest.raises(reduce.NetlistError):
        reduce.reduce_lines([".subckt c A B G VSS", "X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=1 ps=1 w=1 l=0.15 m=2", ".ends"])
    with pytest.raises(reduce.NetlistError):
        reduce.reduce_lines([".subckt c A B G VSS", "X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=1 ps=1 w=1 l=0.15"])


def test_main_refuses_a_missing_file_and_a_netlist_without_transistors(tmp_path):
    assert reduce.main(["reduce.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt c A VSS\nC0 A VSS 1e-15\n.ends\n")
    assert reduce.main(["reduce.py", str(empty), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
