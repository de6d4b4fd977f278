# Tests of the merging of parallel fingers
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from tdc import netlist

FINGERS = """\
* three fingers of one transistor, one drawn the other way round, and a neighbour
.subckt cell d g s vss
X1 d g s vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=0.15
X2 s g d vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.15
X3 d g s vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=0.15
X4 d s g vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X5 d vss sky130_fd_pr__res_high_po_0p35 l=14
C1 d vss 1f
.ends
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X") and "fet" in line]


def parameters(fields):
    return dict(field.split("=") for field in fields[6:])


def test_numbers():
    assert netlist.number("1.17322k") == pytest.approx(1173.22)
    assert netlist.number("2meg") == pytest.approx(2e6)
    assert netlist.number("0.5u") == pytest.approx(0.5e-6)
    assert netlist.number("3") == 3.0
    assert netlist.number("{w*2}") is None
    assert netlist.number("1x") is None


def test_fingers_merge_into_one_device():
    text, before, after = netlist.merge_parallel(FINGERS)
    assert (before, after) == (4, 2)
    merged = [fields for fields in devices(text) if fields[-1] == "m=3"]
    assert len(merged) == 1
    fields = merged[0]
    assert fields[1:6] == ["d", "g", "s", "vss", "sky130_fd_pr__nfet_01v8"]
    values = parameters(fields)
    # node d has X1's and X3's drains and X2's source; node s the rest
    assert float(values["ad"]) == pytest.approx((0.29 + 0.145 + 0.145) / 3)
    assert float(values["pd"]) == pytest.approx((2.58 + 1.29 + 1.29) / 3)
    assert float(values["as"]) == pytest.approx((0.145 + 0.145 + 0.29) / 3)
    assert float(values["ps"]) == pytest.approx((1.29 + 1.29 + 2.58) / 3)
    # X1 and X3 alone, whose drain areas differ, in both orders
    for first, second in (("X1", "X3"), ("X3", "X1")):
        pair = "\n".join(line for name in (first, second) for line in FINGERS.splitlines() if line.startswith(name + " "))
        values = parameters(devices(netlist.merge_parallel(f".subckt c d g s vss\n{pair}\n.ends\n")[0])[0])
        assert float(values["ad"]) == pytest.approx((0.29 + 0.145) / 2)
        assert float(values["as"]) == pytest.approx((0.145 + 0.29) / 2)
    assert values["w"] == "1" and values["l"] == "0.15"


def test_other_gate_size_or_model_stays_apart():
    text, _, after = netlist.merge_parallel(FINGERS.replace("X3 d g s vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1",
                                                            "X3 d g s vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.29 ps=2.58 w=2"))
    assert after == 3
    assert sorted(fields[-1] for fields in devices(text)) == ["m=1", "m=1", "m=2"]
    text, _, after = netlist.merge_parallel(FINGERS.replace("X2 s g d vss sky130_fd_pr__nfet_01v8",
                                                            "X2 s g d vss sky130_fd_pr__nfet_01v8_lvt"))
    assert after == 3


def test_multipliers_add_and_other_lines_stay():
    text, before, after = netlist.merge_parallel(FINGERS.replace("ps=1.29 w=1 l=0.15\nX3", "ps=1.29 w=1 l=0.15 m=2\nX3"))
    assert (before, after) == (4, 2)
    fields = [fields for fields in devices(text) if fields[1:3] == ["d", "g"]][0]
    assert fields[-1] == "m=4"
    # the second finger, counted twice, adds twice its areas
    assert float(parameters(fields)["ad"]) == pytest.approx((0.29 + 2 * 0.145 + 0.145) / 4)
    assert "X5 d vss sky130_fd_pr__res_high_po_0p35 l=14" in text and "C1 d vss 1f" in text


def test_drain_and_source_on_one_node_share_its_area():
    text, _, _ = netlist.merge_parallel(".subckt c a g\nX1 a g a a sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=1\n"
                                        "X2 a g a a sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=1\n.ends\n")
    values = parameters(devices(text)[0])
    assert float(values["ad"]) == pytest.approx(1.0) and float(values["as"]) == pytest.approx(1.0)
    assert devices(text)[0][-1] == "m=2"


def test_expressions_are_left_alone():
    source = ".subckt c d g s b\nX1 d g s b sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29}\n" \
             "X2 d g s b sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29}\n.ends\n"
    text, before, after = netlist.merge_parallel(source)
    assert (before, after) == (2, 2)
    assert text == source


def test_continuation_lines_are_joined():
    text, _, after = netlist.merge_parallel(".subckt c d g s b\nX1 d g s b sky130_fd_pr__nfet_01v8\n+ w=1 l=0.15\n"
                                            "X2 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    assert after == 1 and devices(text)[0][-1] == "m=2"


@pytest.mark.parametrize("garbled, message", [
    (".subckt c d g s b\nX1 d g s b sky130_fd_pr__nfet_01v8 w=1 l\n.ends\n", "parameter"),
    (".subckt c d g s b\nX1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=1\n", "no .ends"),
    ("X1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n", ".ends without"),
    ("+ w=1\n", "continuation"),
])
def test_garbled_netlists_fail(garbled, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.merge_parallel(garbled)


def test_mismatch_headers_are_refused(tmp_path):
    (tmp_path / "cells.spice").write_text(FINGERS)
    env = {"SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_HEADER": str(tmp_path / "header.spice")}
    (tmp_path / "header.spice").write_text(".param MC_MM_SWITCH=1\n")
    with pytest.raises(netlist.NetlistError, match="mismatch"):
        netlist.write_merged(env, tmp_path, report=lambda text: None)
    (tmp_path / "header.spice").write_text(".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n")
    path = netlist.write_merged(env, tmp_path, report=lambda text: None)
    assert path == tmp_path / "merged.spice" and "m=3" in path.read_text()
    with pytest.raises(netlist.NetlistError, match="cannot read"):
        netlist.write_merged({**env, "SIGNOFF_NETLIST": str(tmp_path / "none.spice")}, tmp_path)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_merged_fingers_draw_the_same_current(tmp_path):
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    assert models.is_file(), f"the kit's models are missing: {models}"
    currents = []
    fingers = FINGERS.replace("X5 d vss sky130_fd_pr__res_high_po_0p35 l=14\n", "")
    for name, cells in (("fingers", fingers), ("merged", netlist.merge_parallel(fingers)[0])):
        deck = tmp_path / f"{name}.sp"
        deck.write_text(f"* {name}\n.lib {models} tt\n{cells}"
                        "Vd d 0 0.9\nVg g 0 1.2\nVs s 0 0\nXc d g s 0 cell\n"
                        ".control\nop\nprint -i(vd)\n.endc\n.end\n")
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=300)
        lines = [line for line in result.stdout.splitlines() if "i(vd)" in line and "=" in line]
        assert result.returncode == 0 and lines, result.stdout[-2000:] + result.stderr[-2000:]
        currents.append(float(lines[-1].split("=")[1]))
    print(f"drain current of three fingers and a neighbour: {currents[0]:.6g} A, merged {currents[1]:.6g} A")
    assert currents[0] > 1e-4
    assert currents[1] == pytest.approx(currents[0], rel=1e-6)
