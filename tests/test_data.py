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


RAW = """Title: t
Plotname: Transient Analysis
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(a)\tvoltage
\t2\tv(x1.b)\tvoltage
\t3\tv(x1.m#gp)\tvoltage
\t4\ti(v1)\tcurrent
Values:
 0\t1e-6
\t0.5
\t0.25
\t0.1
\t-1e-3
 1\t2e-6
\t1.5
\t-0.75
\t0.2
\t-2e-3
"""


def test_read_raw_last(tmp_path):
    from measure.data import read_raw_last
    path = tmp_path / "a.raw"
    path.write_text(RAW)
    assert read_raw_last(path) == {"a": 1.5, "x1.b": -0.75}


def test_read_raw_missing_and_garbled(tmp_path):
    from measure.data import read_raw_last
    with pytest.raises(MeasureError):
        read_raw_last(tmp_path / "none.raw")
    short = tmp_path / "short.raw"
    short.write_text(RAW.rsplit("\t-2e-3", 1)[0])
    with pytest.raises(MeasureError):
        read_raw_last(short)
    bad = tmp_path / "bad.raw"
    bad.write_text(RAW.replace("\t-0.75", "\tx"))
    with pytest.raises(MeasureError):
        read_raw_last(bad)
