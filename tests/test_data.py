import numpy as np
import pytest

from measure import MeasureError
from measure.data import read_complex, read_wrdata


def test_read_wrdata(tmp_path):
    path = tmp_path / "a.txt"
    t = np.linspace(0, 1, 5)
    np.savetxt(path, np.column_stack([t, 2 * t, t, -t]))
    x, (first, second) = read_wrdata(path, 2)
    assert np.allclose(first, 2 * t) and np.allclose(second, -t)


def test_read_complex(tmp_path):
    path = tmp_path / "c.txt"
    f = np.logspace(3, 6, 4)
    np.savetxt(path, np.column_stack([f, f * 0 + 1, f * 0 - 2]))
    freq, (value,) = read_complex(path, 1)
    assert np.allclose(value, 1 - 2j)


def test_missing_and_garbled(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "none.txt", 1)
    bad = tmp_path / "bad.txt"
    bad.write_text("1 2\n3 x\n")
    with pytest.raises(MeasureError):
        read_wrdata(bad, 1)
    short = tmp_path / "short.txt"
    short.write_text("1 2 3\n4 5 6\n")
    with pytest.raises(MeasureError):
        read_wrdata(short, 2)
