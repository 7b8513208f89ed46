# ---------------------------------------------------------------------------
# test_plots.py  reading a run for the datasheet plots
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from maepix import measure as m
from maepix import plots


def write_wrdata(path, scale, *columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(" ".join(f"{x:.10e} {y:.10e}" for y in row) + "\n"
                            for x, *row in zip(scale, *columns)))


def write_model(run, corner, name, header, rows):
    path = run / "spec" / "model" / corner / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(header + "\n" + "".join(",".join(f"{v:.6g}" for v in row) + "\n" for row in rows))
    return path


def chain_run(tmp_path):
    frequency = np.logspace(1, 6, 21)
    for corner, rt in (("tt", 68e6), ("slow_cold", 90e6), ("fast_hot", 46e6)):
        folder = tmp_path / "spec" / "chain" / corner
        write_wrdata(folder / "chain_ac.dat", frequency, rt / np.sqrt(1 + (frequency / 2e4) ** 2))
        write_wrdata(folder / "chain_noise.dat", frequency[:13], np.full(13, 1e-13))
        model = [(f, rt, rt) for f in frequency]
        write_model(tmp_path, corner, "model_ac.csv", "frequency_hz,model_ohm,spice_ohm", model)
        noise = [(f, 1e-13, 1e-13) for f in frequency[:13]]
        write_model(tmp_path, corner, "model_noise.csv", "frequency_hz,model_a_rthz,spice_a_rthz", noise)
    return tmp_path


# ---------------------------------------------------------------------------
# Finding and reading files
# ---------------------------------------------------------------------------

def test_chain_response_is_read(tmp_path):
    run = chain_run(tmp_path)
    frequency, rt = plots.chain_ac(str(run), "slow_cold")
    assert frequency[0] == pytest.approx(10)
    assert rt[0] == pytest.approx(90e6, rel=1e-6)
    frequency, model = plots.model_noise(str(run), "fast_hot")
    assert len(frequency) == 13 and model[0] == pytest.approx(1e-13)


def test_missing_bench_and_file_fail(tmp_path):
    run = chain_run(tmp_path)
    with pytest.raises(m.MeasureError, match="no run of bench dc"):
        plots.dc_staircase(str(run), "tt")
    (run / "spec" / "model" / "tt" / "model_ac.csv").unlink()
    with pytest.raises(m.MeasureError, match="model_ac.csv"):
        plots.model_ac(str(run), "tt")


@pytest.mark.parametrize("text", [
    "",
    "frequency_hz,model_ohm\n10,1\n20,1\n",
    "frequency_hz,spice_ohm,model_ohm\n10,1,1\n20,1,1\n",
    "frequency_hz,model_ohm,spice_ohm\n10,1,1\n",
    "frequency_hz,model_ohm,spice_ohm\n10,1,1\n20,x,1\n",
    "frequency_hz,model_ohm,spice_ohm\n10,1,1\n20,nan,1\n",
    "frequency_hz,model_ohm,spice_ohm\n10,1,1\n20,1\n",
])
def test_garbled_csv_fails(tmp_path, text):
    path = tmp_path / "model_ac.csv"
    path.write_text(text)
    with pytest.raises(m.MeasureError):
        plots.read_csv(path, plots.MODEL_AC)


def test_csv_read(tmp_path):
    path = tmp_path / "model_ac.csv"
    path.write_text("frequency_hz,model_ohm,spice_ohm\n10,6.8e7,6.7e7\n100,6.7e7,6.6e7\n")
    columns = plots.read_csv(path, plots.MODEL_AC)
    assert list(columns["frequency_hz"]) == [10, 100]
    assert list(columns["spice_ohm"]) == [6.7e7, 6.6e7]


def test_falling_frequency_fails(tmp_path):
    run = chain_run(tmp_path)
    write_wrdata(run / "spec" / "chain" / "tt" / "chain_ac.dat", [100, 10], [1e6, 1e6])
    with pytest.raises(m.MeasureError):
        plots.chain_ac(str(run), "tt")


def test_garbled_wrdata_fails(tmp_path):
    run = chain_run(tmp_path)
    (run / "spec" / "chain" / "tt" / "chain_noise.dat").write_text(" 10 1e-13 20\n")
    with pytest.raises(m.MeasureError):
        plots.chain_noise(str(run), "tt")


def test_short_record_fails(tmp_path):
    path = tmp_path / "spec" / "scan" / "tt" / "scan" / "scan.dat"
    time = np.linspace(0, 100e-6, 11)
    write_wrdata(path, time, *[np.zeros(11)] * 6)
    with pytest.raises(m.MeasureError, match="ends"):
        plots.record(str(tmp_path), "scan", "scan", "scan.dat",
                     ["out", "ready", "idd", "iddd", "vdd", "vddd"], 400e-6)


# ---------------------------------------------------------------------------
# Nonlinearity
# ---------------------------------------------------------------------------

def test_residual_of_a_line_is_zero():
    current = np.linspace(-10e-9, 10e-9, 21)
    assert np.max(np.abs(plots.residual_percent(current, 1.65 - 68e6 * current))) < 1e-9


def test_residual_of_a_bow():
    # x^2 on 21 points of [-1, 1] leaves +0.633 at the ends and -0.367 at
    # the middle, in units of the bow, whatever the sign of the gain
    current = np.linspace(-10e-9, 10e-9, 21)
    bow = 1e-3 * 10e-9 * (current / 10e-9) ** 2
    mean_square = np.mean((current / 10e-9) ** 2)
    for gain in (-68e6, 68e6):
        residual = plots.residual_percent(current, 1.65 + gain * (current + bow))
        assert residual[0] == pytest.approx(0.1 * (1 - mean_square), rel=1e-6)
        assert residual[10] == pytest.approx(-0.1 * mean_square, rel=1e-6)


def test_residual_needs_three_points():
    with pytest.raises(m.MeasureError):
        plots.residual_percent([0, 1e-9], [1.65, 1.58])


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def test_plot_written(tmp_path):
    run = chain_run(tmp_path / "run")
    out = tmp_path / "png"
    assert plots.main(["plots", str(run), "test run", "--out", str(out),
                       "--only", "frequency_response,noise"]) == 0
    assert (out / "frequency_response.png").stat().st_size > 1000
    assert (out / "noise.png").stat().st_size > 1000


def test_missing_run_fails(tmp_path):
    assert plots.main(["plots", str(tmp_path / "none"), "test run", "--out", str(tmp_path)]) == 1
    assert plots.main(["plots", str(tmp_path), "test run", "--out", str(tmp_path),
                       "--only", "dc_transfer"]) == 1
