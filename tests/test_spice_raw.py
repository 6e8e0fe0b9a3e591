import shutil
import subprocess

import numpy as np
import pytest

from scripts.spice_raw import RawError, read_raw, signal


def run_deck(tmp_path, body):
    deck = tmp_path / "deck.sp"
    deck.write_text(body)
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, check=True,
                   capture_output=True)


def test_ramp_and_step_read_back(tmp_path):
    run_deck(tmp_path, """ramp
va a 0 pwl(0 0 10n 1)
vb b 0 pwl(0 0.3 5n 0.3 5.001n -0.7)
ra a 0 1k
rb b 0 1k
.control
set filetype=binary
tran 0.1n 10n
write out.raw v(a) v(b)
.endc
.end
""")
    data = read_raw(tmp_path / "out.raw")
    time = signal(data, "time")
    ramp = signal(data, "v(a)")
    step = signal(data, "v(b)")
    assert time[-1] == pytest.approx(10e-9)
    assert np.interp(4e-9, time, ramp) == pytest.approx(0.4, abs=1e-6)
    assert np.interp(2e-9, time, step) == pytest.approx(0.3)
    assert np.interp(8e-9, time, step) == pytest.approx(-0.7)


def test_missing_signal_fails(tmp_path):
    run_deck(tmp_path, """one
va a 0 1
ra a 0 1k
.control
set filetype=binary
tran 1n 2n
write out.raw v(a)
.endc
.end
""")
    data = read_raw(tmp_path / "out.raw")
    with pytest.raises(RawError):
        signal(data, "v(nothere)")


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        read_raw(tmp_path / "absent.raw")


def test_truncated_file_fails(tmp_path):
    run_deck(tmp_path, """cut
va a 0 pwl(0 0 1n 1)
ra a 0 1k
.control
set filetype=binary
tran 0.01n 1n
write out.raw v(a)
.endc
.end
""")
    blob = (tmp_path / "out.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(blob[:-100])
    with pytest.raises(RawError):
        read_raw(tmp_path / "cut.raw")


def test_text_file_fails(tmp_path):
    (tmp_path / "text.raw").write_text("Title: x\nNo. Variables: 1\n")
    with pytest.raises(RawError):
        read_raw(tmp_path / "text.raw")
