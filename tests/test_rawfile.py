import shutil
import subprocess

import numpy as np
import pytest

from conftest import ROOT, write_raw
from smidgeram_meas.rawfile import RawFileError, read_raw, vector


def ramp():
    time = np.linspace(0, 1e-6, 11)
    return {"time": time, "v(a)": time * 1e6, "v(b)": 1 - time * 1e6}


@pytest.mark.parametrize("binary", [True, False])
def test_known_values(tmp_path, binary):
    path = tmp_path / "ramp.raw"
    write_raw(path, "Transient Analysis", ramp(), binary=binary)
    plot = read_raw(path)[0]
    assert plot["plotname"] == "Transient Analysis"
    assert np.allclose(vector(plot, "V(A)"), np.linspace(0, 1, 11))
    assert np.allclose(vector(plot, "v(b)")[-1], 0.0)


def test_truncated_binary_fails(tmp_path):
    path = tmp_path / "ramp.raw"
    write_raw(path, "Transient Analysis", ramp())
    data = path.read_bytes()
    path.write_bytes(data[:-20])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(path)


def test_truncated_ascii_fails(tmp_path):
    path = tmp_path / "ramp.raw"
    write_raw(path, "Transient Analysis", ramp(), binary=False)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-5]) + "\n")
    with pytest.raises(RawFileError):
        read_raw(path)


def test_garbled_header_fails(tmp_path):
    path = tmp_path / "ramp.raw"
    write_raw(path, "Transient Analysis", ramp())
    data = path.read_bytes().replace(b"No. Points: 11", b"No. Pxints: 11")
    path.write_bytes(data)
    with pytest.raises(RawFileError):
        read_raw(path)


def test_garbled_number_fails(tmp_path):
    path = tmp_path / "ramp.raw"
    write_raw(path, "Transient Analysis", ramp(), binary=False)
    text = path.read_text().replace("5.000000000000e-01", "5.0O0000000000e-01", 1)
    path.write_text(text)
    with pytest.raises(RawFileError):
        read_raw(path)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawFileError):
        read_raw(path)


def test_missing_vector_fails(tmp_path):
    path = tmp_path / "ramp.raw"
    write_raw(path, "Transient Analysis", ramp())
    with pytest.raises(RawFileError, match="no vector"):
        vector(read_raw(path)[0], "v(c)")


@pytest.mark.parametrize("filetype", ["binary", "ascii"])
def test_reads_ngspice_output(tmp_path, filetype):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed for this test"
    deck = (ROOT / "tests/cases/rc_step.sp").read_text().replace("FILETYPE", filetype)
    (tmp_path / "rc_step.sp").write_text(deck)
    subprocess.run([ngspice, "-b", "rc_step.sp"], cwd=tmp_path, check=True,
                   capture_output=True, timeout=60)
    plots = read_raw(tmp_path / "rc_step.raw")
    assert [plot["plotname"] for plot in plots] == ["Operating Point", "Transient Analysis"]
    tran = plots[1]
    time = vector(tran, "time")
    out = vector(tran, "v(out)")
    # 1 kohm and 1 nF: 63.2 % at 1 us
    assert np.interp(1e-6, time, out) == pytest.approx(1 - np.exp(-1), abs=0.01)
