"""Parallel fingers merged"""

from pathlib import Path

import pytest

from pegpump import corners, merge, spice
from pegpump.merge import MergeError

CASES = Path(__file__).parent / "cases" / "merge"

# Bias of each kind of transistor as drain, gate and source, V
BIAS = {
    "nfet_01v8_lvt": (0.3, 0.3, 0.0),
    "nfet_05v0_nvt": (0.3, 0.3, 0.0),
    "pfet_01v8_lvt": (0.0, 0.0, 0.3),
}

# The booster's widest groups: fingers and the width of each, um
GROUPS = {"nfet_01v8_lvt": (64, 16.0), "pfet_01v8_lvt": (64, 4.0), "nfet_05v0_nvt": (8, 25.0)}


def transistors(text):
    """{name: words} of the transistor lines of a netlist."""
    return {line.split()[0]: line.split() for line in text.splitlines() if line.split() and line.split()[5:6] and line.split()[5] in merge.TRANSISTORS}


def fields(words):
    """{name: value} of a line's name=value words."""
    return {key: float(value) for key, value in (word.split("=") for word in words if "=" in word)}


def test_fingers_on_the_same_nets_merge():
    merged = merge.merge((CASES / "fingers.spice").read_text())
    print(merged)
    found = transistors(merged)

    # X0 to X2 are one group, X1 with drain and source swapped
    assert "X1" not in found and "X2" not in found
    joined = fields(found["X0"])
    assert joined["w"] == pytest.approx(16)
    assert joined["m"] == joined["mult"] == 3

    # X1's drain is the group's source net, so its ad joins as and its as joins ad
    assert 3 * joined["ad"] == pytest.approx(2.32 + 2.32 + 2.32)
    assert 3 * joined["as"] == pytest.approx(4.64 + 1.16 + 2.32)
    assert 3 * joined["pd"] == pytest.approx(16.29 + 16.29 + 16.29)
    assert 3 * joined["ps"] == pytest.approx(32.58 + 8.29 + 16.29)


@pytest.mark.parametrize("name, differs", [("X3", "length"), ("X4", "device"), ("X5", "body"), ("X6", "drain net"),
                                           ("X7", "gate"), ("X10", "width")])
def test_fingers_that_differ_never_merge(name, differs):
    found = transistors(merge.merge((CASES / "fingers.spice").read_text()))
    print(f"{name} differs in {differs}: {' '.join(found[name])}")
    assert fields(found[name])["m"] == 1


def test_other_lines_are_kept_as_they_are():
    text = (CASES / "fingers.spice").read_text()
    merged = merge.merge(text)
    kept = [line for line in text.splitlines() if line.split()[0][0] in "C.*" or "cap_mim" in line or "res_xhigh" in line]
    for line in kept:
        assert line in merged.splitlines(), line

    # count the capacitors and their sum, and the fingers
    before, after = merge.counts(text), merge.counts(merged)
    print(f"before {before}, after {after}")
    assert after[0] == before[0] - 2
    assert after[1:] == before[1:]


def test_merging_twice_changes_nothing():
    once = merge.merge((CASES / "fingers.spice").read_text())
    twice = merge.merge(once)
    assert transistors(twice) == transistors(once)


@pytest.mark.parametrize("case, says", [("garbled.spice", "neither an instance"), ("unreadable.spice", "is not a number")])
def test_a_netlist_it_cannot_read_fails(case, says):
    with pytest.raises(MergeError, match=says):
        merge.merge((CASES / case).read_text())


@pytest.mark.parametrize("line, says", [
    ("X1 out in VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=16 l=0.35", "four nodes"),
    ("X1 out in VSS pwell sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 w=16 l=0.35", "lacks ps"),
    ("X1 out in VSS pwell sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=16 l=0.35 nf=2", "can't carry: nf"),
    ("X1 out in VSS pwell sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=16 l=0.35 m=1.5 mult=1.5", "whole number"),
    ("X1 out in VSS pwell sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=16 l=0.35 m=2", "equal to mult"),
    ("+ l=0.35", "continuation"),
    ("Cw9 out", "two nodes and a value"),
])
def test_a_line_it_cannot_read_fails(line, says):
    text = f"* case\n.subckt booster VIN VOUT VSS\n{line}\n.ends booster\n"
    with pytest.raises(MergeError, match=says):
        merge.merge(text)


def test_the_command_fails_on_a_missing_or_garbled_netlist(tmp_path, capsys):
    assert merge.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert merge.main([str(CASES / "garbled.spice"), str(tmp_path / "out.spice")]) == 1
    print(capsys.readouterr().err)
    assert not (tmp_path / "out.spice").exists()

    # a readable netlist is written
    assert merge.main([str(CASES / "fingers.spice"), str(tmp_path / "out.spice")]) == 0
    assert "pegpump.merge" in (tmp_path / "out.spice").read_text().splitlines()[0]


def group(device, fingers, width, first_swapped=False):
    """A subcircuit 'fingers' of equal fingers of one kit device, each as Magic writes one."""
    model = f"sky130_fd_pr__{device}"
    length = {"nfet_05v0_nvt": 0.9}.get(device, 0.35)
    lines = [".subckt fingers d g s b"]
    for finger in range(fingers):
        drain, source = ("s", "d") if first_swapped and finger == 0 else ("d", "s")
        area, perimeter = 0.29 * width, 2 * (width + 0.29)
        lines.append(f"X{finger} {drain} g {source} b {model} ad={area:.4f} pd={perimeter:.4f} as={area:.4f} ps={perimeter:.4f} w={width} l={length}")
    return "\n".join(lines + [".ends fingers"]) + "\n"


def summed(device, fingers, width):
    """A subcircuit 'summed' of one device of the fingers' summed width with nf fingers, the form that the merge avoids."""
    model, length = f"sky130_fd_pr__{device}", {"nfet_05v0_nvt": 0.9}.get(device, 0.35)
    area, perimeter = 0.29 * width * fingers, 2 * (width + 0.29) * fingers
    line = f"X0 d g s b {model} ad={area:.4f} pd={perimeter:.4f} as={area:.4f} ps={perimeter:.4f} w={width * fingers} l={length} nf={fingers}"
    return f".subckt summed d g s b\n{line}\n.ends summed\n"


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
@pytest.mark.parametrize("device", sorted(GROUPS))
def test_a_merged_group_draws_its_fingers_current(device, corner, tmp_path):
    fingers, width = GROUPS[device]
    text = group(device, fingers, width, first_swapped=True)
    merged = merge.merge(text).replace(".subckt fingers", ".subckt merged").replace(".ends fingers", ".ends merged")
    (tmp_path / "dut.spice").write_text(text + merged + summed(device, fingers, width))
    drain, gate, source = BIAS[device]
    parameters = {"drain": drain, "gate": gate, "source": source}
    result = spice.run(CASES / "currents.sp", tmp_path / "run", corners.named(corner), parameters,
                       files=[tmp_path / "dut.spice"], expect=["fingers_a", "merged_a", "summed_a"])
    found = result.figures
    print(f"{device} at {corner}: {fingers} fingers {found['fingers_a']:.6e} A, merged {found['merged_a']:.6e} A, "
          f"summed w with nf {found['summed_a']:.6e} A ({100 * (found['summed_a'] / found['fingers_a'] - 1):+.2f}%)")
    assert found["fingers_a"] > 0
    assert found["merged_a"] == pytest.approx(found["fingers_a"], rel=1e-4)
