# =============================================================================
# test_raw.py             Raw file reader on written and garbled files
# =============================================================================

import numpy as np
import pytest

from blovey import raw
from blovey.raw import RawError

ASCII = """Title: * bench
Date: Thu Dec 24 02:03:55  2026
Plotname: AC Analysis
Flags: complex
No. Variables: 2
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tv(out)\tvoltage
Values:
 0\t1.0e+06,0.0e+00
\t2.0e+00,-1.0e+00

 1\t1.0e+07,0.0e+00
\t3.0e+00,0.5e+00
"""


def write_binary(path, names, data):
    header = ["Title: * bench", "Date: today", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(data)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.asarray(data, dtype=np.float64).tobytes())


def test_ascii_complex(tmp_path):
    path = tmp_path / "ac.raw"
    path.write_text(ASCII)
    plot = raw.single(path)
    assert raw.vector(plot, "V(OUT)")[1] == complex(3.0, 0.5)
    assert raw.vector(plot, "frequency")[0] == 1e6


def test_binary_real(tmp_path):
    path = tmp_path / "tran.raw"
    data = [[0.0, 0.1], [1e-12, 0.2], [2e-12, 0.3]]
    write_binary(path, ["time", "v(ifp)"], data)
    plot = raw.single(path)
    assert np.allclose(raw.vector(plot, "v(ifp)"), [0.1, 0.2, 0.3])


def test_missing_file_fails(tmp_path):
    with pytest.raises(RawError):
        raw.read(tmp_path / "none.raw")


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "ac.raw"
    path.write_text(ASCII.replace("3.0e+00,0.5e+00", "3.0e+00;x"))
    with pytest.raises(RawError):
        raw.read(path)


def test_cut_binary_fails(tmp_path):
    path = tmp_path / "tran.raw"
    write_binary(path, ["time", "v(ifp)"], [[0.0, 0.1], [1e-12, 0.2]])
    path.write_bytes(path.read_bytes()[:-5])
    with pytest.raises(RawError):
        raw.read(path)


def test_missing_vector_fails(tmp_path):
    path = tmp_path / "ac.raw"
    path.write_text(ASCII)
    with pytest.raises(RawError):
        raw.vector(raw.single(path), "v(ifn)")
