import numpy as np
import pytest

from pinstack import measure, post
from pinstack.measure import MeasureError


def write_table(path, scale, scale_data, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:<16}" for name in (scale, *columns)) + "\n")
        for index, value in enumerate(scale_data):
            row = [value, *(columns[name][index] for name in columns)]
            handle.write(" ".join(f"{item: .8e}" for item in row) + "\n")


def figures_of(argv, folder, monkeypatch, capsys, temp=None):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    if temp is None:
        monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_TEMP", str(temp))
    code = post.main(argv)
    captured = capsys.readouterr()
    figures = dict((name, float(value)) for name, value in (line.split(" = ") for line in captured.out.splitlines()))
    return code, figures, captured.err


# noise figure

def test_noise_figure_doubles_at_reference_temperature():
    freq = np.array([0.9e9, 1e9, 1.1e9])
    source = np.full(3, 1e-9)
    total = np.sqrt(2.0) * source
    assert measure.noise_figure_db(freq, total, [source], 16.85, 1e9) == pytest.approx(3.0103, abs=1e-3)


def test_noise_figure_refers_hot_source_to_290_kelvin():
    # at 85 C the source share is 358.15/290 of its reference value
    freq = np.array([0.9e9, 1e9, 1.1e9])
    source = np.full(3, 1e-9)
    added = 1e-18
    total = np.sqrt(source**2 + added)
    expected = 10 * np.log10((added + 1e-18 * 290 / 358.15) / (1e-18 * 290 / 358.15))
    assert measure.noise_figure_db(freq, total, [source], 85.0, 1e9) == pytest.approx(expected, abs=1e-6)
    assert expected > 3.4  # uncorrected, the same record reads 3.01 dB


def test_noise_figure_adds_both_source_resistors():
    freq = np.array([0.9e9, 1e9, 1.1e9])
    half = np.full(3, 1e-9)
    total = np.full(3, 2e-9)
    assert measure.noise_figure_db(freq, total, [half, half], 16.85, 1e9) == pytest.approx(3.0103, abs=1e-3)


def test_noise_below_source_share_fails():
    freq = np.array([0.9e9, 1e9, 1.1e9])
    with pytest.raises(MeasureError):
        measure.noise_figure_db(freq, np.full(3, 1e-9), [np.full(3, 2e-9)], 27.0, 1e9)


def test_noise_command(tmp_path, monkeypatch, capsys):
    freq = np.array([0.9e9, 1e9, 1.1e9])
    write_table(tmp_path / "noise.txt", "frequency", freq, {
        "onoise_spectrum": np.full(3, 2e-9), "onoise_rsourcep": np.full(3, 1e-9), "onoise_rsourcen": np.full(3, 1e-9)})
    argv = ["noise", "--source", "onoise_rsourcep", "--source", "onoise_rsourcen"]
    code, figures, _ = figures_of(argv, tmp_path, monkeypatch, capsys, temp=16.85)
    assert code == 0
    assert figures["nf_db"] == pytest.approx(3.0103, abs=1e-3)


def test_noise_command_needs_temperature(tmp_path, monkeypatch, capsys):
    freq = np.array([0.9e9, 1e9, 1.1e9])
    write_table(tmp_path / "noise.txt", "frequency", freq, {
        "onoise_spectrum": np.full(3, 2e-9), "onoise_rsourcep": np.full(3, 1e-9)})
    code, figures, err = figures_of(["noise", "--source", "onoise_rsourcep"], tmp_path, monkeypatch, capsys)
    assert code != 0 and figures == {} and err.startswith("error:")


def test_noise_command_missing_source_column(tmp_path, monkeypatch, capsys):
    freq = np.array([0.9e9, 1e9, 1.1e9])
    write_table(tmp_path / "noise.txt", "frequency", freq, {"onoise_spectrum": np.full(3, 2e-9)})
    code, figures, err = figures_of(["noise", "--source", "onoise_rsourcep"], tmp_path, monkeypatch, capsys, temp=27)
    assert code != 0 and figures == {} and "onoise_rsourcep" in err


# peaks over a whole record

def peaks_case(tmp_path, first_high):
    time = np.linspace(0, 1e-6, 201)
    ramp = time / time[-1]
    high, low = 1.7 * ramp, 1.2 * ramp
    columns = {"d1": high if first_high else low, "g1": 0.5 * ramp,
               "d2": low if first_high else high, "g2": 0.4 * ramp}
    write_table(tmp_path / "powerup.txt", "time", time, columns)
    (tmp_path / "devices.txt").write_text("# test\nma d1 g1 0 0\nmb d2 g2 0 0\n")


@pytest.mark.parametrize("first_high", [True, False])
def test_peaks_take_the_worst_device_in_either_order(tmp_path, monkeypatch, capsys, first_high):
    peaks_case(tmp_path, first_high)
    argv = ["peaks", "--file", "powerup.txt", "--devices", str(tmp_path / "devices.txt")]
    code, figures, err = figures_of(argv, tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["vds_peak_v"] == pytest.approx(1.7)
    assert figures["vgs_peak_v"] == pytest.approx(0.5)
    assert figures["vdg_peak_v"] == pytest.approx(1.7 - (0.5 if first_high else 0.4))
    assert figures["vbs_peak_v"] == pytest.approx(0.0)
    assert ("on ma" if first_high else "on mb") in err


def test_peaks_missing_node_fails(tmp_path, monkeypatch, capsys):
    peaks_case(tmp_path, True)
    (tmp_path / "devices.txt").write_text("ma d1 g9 0 0\n")
    argv = ["peaks", "--file", "powerup.txt", "--devices", str(tmp_path / "devices.txt")]
    code, figures, err = figures_of(argv, tmp_path, monkeypatch, capsys)
    assert code != 0 and figures == {} and "g9" in err


# ngspice repeats the last time point

def test_repeated_last_time_point_is_read(tmp_path):
    time = np.array([0.0, 1e-9, 2e-9, 2e-9])
    write_table(tmp_path / "record.txt", "time", time, {"value": np.array([0.0, 1.0, 2.0, 2.0])})
    scale, vectors = post.read_wrdata(tmp_path / "record.txt", "time")
    assert list(scale) == [0.0, 1e-9, 2e-9]
    assert list(vectors["value"]) == [0.0, 1.0, 2.0]


def test_time_going_back_still_fails(tmp_path):
    time = np.array([0.0, 2e-9, 1e-9, 3e-9])
    write_table(tmp_path / "record.txt", "time", time, {"value": np.arange(4.0)})
    with pytest.raises(MeasureError):
        post.read_wrdata(tmp_path / "record.txt", "time")
