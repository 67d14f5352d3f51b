import subprocess

import numpy as np
import pytest

from taimen.waveform import WaveformError, read_raw, read_wrdata

DECK = """raw reader check
v1 a 0 pwl(0 0 1n 1)
r1 a b 1k
c1 b 0 1p
.tran 10p 3n
.control
set filetype=binary
run
write {path} v(a) v(b) i(v1)
.endc
.end
"""


@pytest.fixture(scope="module")
def raw_file(tmp_path_factory):
    folder = tmp_path_factory.mktemp("raw")
    deck = folder / "rc.cir"
    path = folder / "rc.raw"
    deck.write_text(DECK.format(path=path))
    subprocess.run(["ngspice", "-b", str(deck)], check=True, capture_output=True)
    return path


def test_raw_gives_known_rc_response(raw_file):
    data = read_raw(raw_file)
    time, out = data["time"], data["v(b)"]
    # ramp of 1 V/ns into 1 ns RC: v = t - tau*(1 - exp(-t/tau)) while ramping
    at = np.argmin(abs(time - 1e-9))
    expected = 1.0 - (1 - np.exp(-1.0))
    assert out[at] == pytest.approx(expected, abs=0.01)
    # the source delivers current, so ngspice gives it a negative sign
    assert data["i(v1)"][at] < 0


def test_raw_cut_short_fails(raw_file, tmp_path):
    blob = raw_file.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(blob[:-100])
    with pytest.raises(WaveformError):
        read_raw(cut)


def test_raw_missing_fails(tmp_path):
    with pytest.raises(WaveformError):
        read_raw(tmp_path / "absent.raw")


def test_wrdata_garbled_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("0 1 0 2\n1e-9 oops 1e-9 3\n")
    with pytest.raises(WaveformError):
        read_wrdata(path, ["a", "b"])


def test_wrdata_reads_columns(tmp_path):
    path = tmp_path / "good.txt"
    path.write_text("0 1 0 2\n1e-9 3 1e-9 4\n")
    time, values = read_wrdata(path, ["a", "b"])
    assert list(values["b"]) == [2.0, 4.0]
