import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import sine_corners  # noqa: E402

SINE_LOG = """conversions = 64
sinad_db = 40.125
ideal_sinad_db = 44.590
model_sinad_db = 41.002
lag_ns = 0.7310
bus_gain = 0.99710
code_lag_ns = 1.2060
max_error_lsb = 1
"""


def fake_runs(monkeypatch, outputs, returncode=0):
    def run_bench(bench, corner, out):
        if bench in outputs:
            folder = out / "spec" / bench / corner
            folder.mkdir(parents=True)
            (folder / "command.log").write_text(outputs[bench])
        return returncode, 12.0
    monkeypatch.setattr(sine_corners, "run_bench", run_bench)


def test_table_of_a_finished_corner(tmp_path, monkeypatch, capsys):
    fake_runs(monkeypatch, {"sine": SINE_LOG})
    assert sine_corners.main(["--corners", "tt", "--overrange", "none", "--build", str(tmp_path)]) == 0
    row = [line for line in capsys.readouterr().out.splitlines() if line.startswith("tt ")]
    assert row and row[0].split()[1:6] == ["40.12", "44.59", "41.00", "0.731", "0.9971"]


def test_failed_run_fails_and_prints_no_figures(tmp_path, monkeypatch, capsys):
    fake_runs(monkeypatch, {"sine": SINE_LOG}, returncode=1)
    assert sine_corners.main(["--corners", "tt", "--overrange", "none", "--build", str(tmp_path)]) == 1
    assert "40.12" not in capsys.readouterr().out


def test_missing_figure_fails(tmp_path, monkeypatch, capsys):
    fake_runs(monkeypatch, {"sine": SINE_LOG.replace("lag_ns = 0.7310\n", "")})
    assert sine_corners.main(["--corners", "tt", "--overrange", "none", "--build", str(tmp_path)]) == 1


def test_missing_over_range_output_fails(tmp_path, monkeypatch):
    fake_runs(monkeypatch, {"sine": SINE_LOG})
    assert sine_corners.main(["--corners", "tt", "--overrange", "tt", "--build", str(tmp_path)]) == 1
