import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from chain import BANK_PLATE, added_at_x, target, wide  # noqa: E402


def test_target_follows_the_wide_pin(monkeypatch):
    monkeypatch.delenv("SIGNOFF_WIDE", raising=False)
    assert wide() == 0
    assert target() == 5e6
    monkeypatch.setenv("SIGNOFF_WIDE", "1.0")
    assert wide() == 1
    assert target() == 10e6
    monkeypatch.setenv("SIGNOFF_WIDE", "0")
    assert target() == 5e6


@pytest.mark.parametrize("value", ["2", "", "yes", "0.5"])
def test_garbled_wide_pin_stops(monkeypatch, value):
    monkeypatch.setenv("SIGNOFF_WIDE", value)
    with pytest.raises(SystemExit):
        target()


def test_bank_plates_of_both_halves():
    for node, bit in (("xdut.xmirror_p.xcm.xstay.s2", "2"), ("xdut.xmirror_n.xcm.xhalf.s0", "0"),
                      ("xdut.xcond.xc1_p.xhalf.s3", "3"), ("xdut.xcond.xc2_n_xstay_s1", "1"),
                      ("xdut.xcond.xc1_p_xhalf_s0", "0")):
        assert BANK_PLATE.match(node).group(2) == bit
    assert BANK_PLATE.match("xdut.xcond.xc1_p.xhalf.h") is None
    assert BANK_PLATE.match("xdut.xcond.xc1_p_h") is None
    assert BANK_PLATE.match("xdut.xmirror_p.xcm.s0") is None


def test_capacitance_added_at_x(monkeypatch):
    monkeypatch.delenv("SIGNOFF_X_ADDED", raising=False)
    assert added_at_x() == []
    monkeypatch.setenv("SIGNOFF_X_ADDED", "2e-13")
    assert added_at_x() == ["cadded_p xdut.xp 0 2e-13", "cadded_n xdut.xn 0 2e-13"]
    for value in ("0.2p", "-1e-13", "1e-9"):
        monkeypatch.setenv("SIGNOFF_X_ADDED", value)
        with pytest.raises(SystemExit):
            added_at_x()


def test_preset_spines_keep_their_spacing():
    sys.path.insert(0, str(ROOT / "layout"))
    import conditioner

    columns = sorted(list(conditioner.C1_HALF_SPINES.values()) + list(conditioner.C2_HALF_SPINES.values())
                     + list(conditioner.TRIM_SPINES.values()))
    assert all(right - left >= conditioner.SPINE_PITCH - 1e-6 for left, right in zip(columns, columns[1:]))
    c1 = {group for group, _ in conditioner.C1_GROUPS}
    c2 = {group for group, _ in conditioner.C2_GROUPS} | set(conditioner.C2_FIXED.values())
    assert set(conditioner.C1_HALF_SPINES) == {group for group in c1 if group.startswith("c1h")}
    assert set(conditioner.C2_HALF_SPINES) == {group for group in c2 if group.startswith("c2h")}
