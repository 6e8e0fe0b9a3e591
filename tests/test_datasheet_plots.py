import numpy as np
import pytest

from scripts import datasheet_plots as plots

SWEEP = """# input difference (mV), energy from vdd per decision (fJ), ckb rising to dec at mid-supply (ns)
-1 330 1.9
1 345 1.8
-0.1 340 2.1
0.1 355 2.0
-100 320 1.6
100 335 1.5
"""


def test_series_split_by_sign_and_sorted(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(SWEEP)
    series = plots.comparator_series(plots.read_columns(path, 3))
    amplitude, energy, time = series[1]
    assert list(amplitude) == [0.1, 1, 100]
    assert list(energy) == [355, 345, 335]
    assert list(time) == [2.0, 1.8, 1.5]
    amplitude, energy, time = series[-1]
    assert list(amplitude) == [0.1, 1, 100]
    assert list(energy) == [340, 330, 320]
    assert list(time) == [2.1, 1.9, 1.6]


@pytest.mark.parametrize("rows", [
    [[1, 300, 2], [2, 300, 2]],
    [[1, 300, 2], [2, 300, 2], [-1, 0, 2], [-2, 300, 2]],
    [[1, 300, 2], [2, 300, 2], [-1, 300, -2], [-2, 300, 2]],
    [[0, 300, 2], [2, 300, 2], [-1, 300, 2], [-2, 300, 2]],
])
def test_series_refuses_bad_rows(rows):
    with pytest.raises(SystemExit):
        plots.comparator_series(rows)


def test_garbled_sweep_file_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("1 300\n-1 300\n")
    with pytest.raises(SystemExit):
        plots.read_columns(path, 3)


class Recorder:
    def __init__(self):
        self.lines = []
        self.saved = None

    def subplots(self, *args, **kwargs):
        return self, (Axes(self, "top"), Axes(self, "bottom"))

    def tight_layout(self):
        pass

    def savefig(self, out):
        self.saved = out


class Axes:
    def __init__(self, recorder, name):
        self.recorder = recorder
        self.name = name

    def plot(self, x, y, **kwargs):
        self.recorder.lines.append((self.name, kwargs.get("label"), list(x), list(y)))

    def __getattr__(self, name):
        return lambda *args, **kwargs: None


def test_plot_draws_energy_above_and_time_below(tmp_path, monkeypatch):
    path = tmp_path / "sweep.txt"
    path.write_text(SWEEP)
    recorder = Recorder()
    monkeypatch.setattr(plots, "pyplot", lambda: recorder)
    plots.comparator_plot(path, tmp_path / "comparator.png", "label")
    assert recorder.saved == tmp_path / "comparator.png"
    drawn = {(name, label): y for name, label, x, y in recorder.lines}
    assert drawn[("top", "inp > inn")] == [355, 345, 335]
    assert drawn[("top", "inp < inn")] == [340, 330, 320]
    assert drawn[("bottom", "inp > inn")] == [2.0, 1.8, 1.5]
    assert np.allclose(drawn[("bottom", "inp < inn")], [2.1, 1.9, 1.6])
