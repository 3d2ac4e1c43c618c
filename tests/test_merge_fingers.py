import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import merge_fingers  # noqa: E402

FINGERS = [
    "* test",
    ".subckt cell a b c vss",
    "X0 a b c vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=5u l=0.13u pre_layout=0",
    "X1 c b a vss sg13_lv_nmos ad=10p pd=20u as=0 ps=0 w=5u l=0.13u pre_layout=0",
    "X2 a b c vss sg13_lv_nmos ad=100p pd=200u as=300p ps=400u w=5u l=0.13u pre_layout=0",
    "X3 a c b vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=2u l=0.13u pre_layout=0",
    "X4 a b c vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=2u l=0.3u pre_layout=0",
    "C0 a vss 1f",
    ".ends cell",
]


def parse(line):
    fields = line.split()
    return fields[1:6], dict(item.split("=") for item in fields[6:])


def test_fingers_in_both_orientations_sum_per_net():
    merged = merge_fingers.merge(FINGERS)
    devices = [line for line in merged if line.startswith("X")]
    assert len(devices) == 3
    nets, params = parse(devices[0])
    assert nets == ["a", "b", "c", "vss", "sg13_lv_nmos"]
    assert float(params["w"]) == pytest.approx(15e-6)
    assert params["ng"] == "3"
    # a is the drain of X0 and X2 and the source of X1; c the reverse
    assert float(params["ad"]) == pytest.approx(101e-12)
    assert float(params["as"]) == pytest.approx(313e-12)
    assert float(params["pd"]) == pytest.approx(202e-6)
    assert float(params["ps"]) == pytest.approx(424e-6)


def test_other_gate_or_length_stays_apart_and_other_lines_are_kept():
    merged = merge_fingers.merge(FINGERS)
    devices = [parse(line) for line in merged if line.startswith("X")]
    assert devices[1][0][1] == "c" and devices[1][1]["ng"] == "1"
    assert devices[2][1]["l"] == "0.3u"
    assert "C0 a vss 1f" in merged and merged[0] == "* test" and merged[-1] == ".ends cell"


def test_device_with_every_terminal_on_one_net_splits_the_area():
    merged = merge_fingers.merge(["X0 v g v v sg13_lv_pmos ad=2p pd=2u as=4p ps=4u w=1u l=0.5u"])
    _, params = parse(merged[0])
    assert float(params["ad"]) == pytest.approx(3e-12) and float(params["as"]) == pytest.approx(3e-12)


@pytest.mark.parametrize("line", [
    "X0 a b c vss sg13_lv_nmos ad=1q pd=2u as=3p ps=4u w=5u l=0.13u",
    "X0 a b c vss sg13_lv_nmos pd=2u as=3p ps=4u w=5u l=0.13u",
    "X0 a b c vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=5u l=0.13u ng=2",
    "X0 a b c vss sg13_lv_nmos ad=1p pd=2u as 3p ps=4u w=5u l=0.13u",
])
def test_garbled_device_fails(line):
    with pytest.raises(ValueError):
        merge_fingers.merge([line])


def test_missing_or_empty_netlist_fails(tmp_path):
    script = ROOT / "tools/merge_fingers.py"
    missing = subprocess.run([sys.executable, script, tmp_path / "none.spice", tmp_path / "out.spice"])
    assert missing.returncode != 0
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt cell a\nC0 a 0 1f\n.ends cell\n")
    result = subprocess.run([sys.executable, script, empty, tmp_path / "out.spice"])
    assert result.returncode != 0
