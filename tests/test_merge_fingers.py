import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

from merge_fingers import NetlistError, merged, value  # noqa: E402

NETLIST = """* test cell
.subckt cell d g s vss
X0 d g s vss sg13_hv_nmos ad=2p pd=10u as=1p ps=4u w=2u l=1u pre_layout=0
X1 s g d vss sg13_hv_nmos ad=1p pd=4u as=2p ps=10u w=2u l=1u pre_layout=0
X2 d g s vss sg13_hv_nmos ad=4p pd=10u as=1p
+ ps=4u w=2u l=1u pre_layout=0
X3 d g s vss sg13_hv_nmos ad=2p pd=10u as=1p ps=4u w=2u l=0.5u pre_layout=0
X4 d vss cap_cmim l=12u w=12u
C0 d vss 1.5f
.ends cell
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("XF")]


def params(fields):
    return dict(field.split("=", 1) for field in fields if "=" in field)


def test_fingers_become_copies():
    found = devices(merged(NETLIST))
    assert len(found) == 2
    first, second = (params(fields) for fields in found)
    assert found[0][1:6] == ["d", "g", "s", "vss", "sg13_hv_nmos"]
    assert first["m"] == "3" and first["w"] == "2u" and first["l"] == "1u"
    # the swapped finger's drain area joins the drain side
    assert value(first["ad"]) == pytest.approx((2 + 2 + 4) / 3 * 1e-12)
    assert value(first["as"]) == pytest.approx(1e-12)
    assert value(first["pd"]) == pytest.approx(10e-6)
    assert second["m"] == "1" and second["l"] == "0.5u"


def test_other_lines_kept_in_place():
    text = merged(NETLIST)
    assert "X4 d vss cap_cmim l=12u w=12u" in text
    assert "C0 d vss 1.5f" in text
    lines = text.splitlines()
    assert lines.index(".ends cell") > max(lines.index(" ".join(fields)) for fields in devices(text))


def test_values():
    assert value("2.5u") == pytest.approx(2.5e-6)
    assert value("3meg") == pytest.approx(3e6)
    assert value("1e-15") == pytest.approx(1e-15)
    with pytest.raises(NetlistError):
        value("2.5q")


def test_garbled_netlists_fail():
    with pytest.raises(NetlistError):
        merged(".subckt c d g s b\nX0 d g s b sg13_hv_nmos l=1u\n.ends c\n")
    with pytest.raises(NetlistError):
        merged(".subckt c d g s b\nX0 d g s b sg13_hv_nmos w=1u l=1u m=2\n.ends c\n")
    with pytest.raises(NetlistError):
        merged(".subckt c d g s b\nX0 d g s b sg13_hv_nmos w=1u l=1u junk\n.ends c\n")
    with pytest.raises(NetlistError):
        merged("+ w=1u\n")


def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "tools/merge_fingers.py"), str(tmp_path / "none.spice"),
                           str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert done.returncode != 0 and not (tmp_path / "out.spice").exists()
