import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from chain import CLOCK_PERIOD, CLOCK_START, clock_pulses, ready_cycles  # noqa: E402


def test_ready_cycles_add_the_three_steps(tmp_path):
    text = (ROOT / "rtl/wake_seq.sv").read_text()
    lengths = [int(value) for value in re.findall(r"_CYCLES = (\d+)", text)]
    assert len(lengths) == 3
    assert ready_cycles() == sum(lengths)
    changed = tmp_path / "wake_seq.sv"
    changed.write_text(re.sub(r"AMP_CYCLES = \d+", "AMP_CYCLES = 1", text))
    assert ready_cycles(changed) == sum(lengths) - lengths[1] + 1


def test_clock_runs_past_ready():
    # en is seen at the first edge after it, ready is set two synchroniser edges and the
    # step lengths later, and pulse n starts at CLOCK_START + n periods
    for enable in (0.2e-6, 0.5e-6, 0.5e-6 + CLOCK_PERIOD / 2):
        seen = int((enable - CLOCK_START) / CLOCK_PERIOD) + 1
        assert clock_pulses(enable) > seen + 2 + ready_cycles()
        assert clock_pulses(enable, 30) > seen + 2 + 30
        assert clock_pulses(enable, 30) < clock_pulses(enable)


def test_garbled_or_missing_source(tmp_path):
    garbled = tmp_path / "wake_seq.sv"
    garbled.write_text("module wake_seq #(parameter int BIAS_CYCLES = 14) ();\nendmodule\n")
    with pytest.raises(SystemExit):
        ready_cycles(garbled)
    with pytest.raises(FileNotFoundError):
        ready_cycles(tmp_path / "none.sv")
