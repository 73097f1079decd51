import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "scripts"))
import results_table  # noqa: E402

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 at 2.44 GHz from a 50 ohm source (transistors) | at least 9 | 15.3 | dB | ff_cold | 15.3 | 19.0 | met on the schematic |
| Greatest \\|delta\\| from 10 MHz to 10 GHz, to stay below 1 (transistors) | at most 1 | 0.8 |  | ss_hot | 0.7 | 0.8 | met on the schematic |
| Output 1 dB compression point (model, reported) |  | 6.4 | dBm | ff_cold | 6.4 | 7.7 | measured on the schematic |
"""

VALUES = """row,where,value,unit,netlist
s21,tt,18.1,dB,schematic
s21,ff_cold,15.3,dB,schematic
delta,tt,0.75,,schematic
op1db,tt,7.72,dBm,schematic
"""

CONFIG = """
[[spec]]
name = "s21"
figure = "sparams.s21_db"
about = "S21 at 2.44 GHz from a 50 ohm source (transistors)"

[[spec]]
name = "delta"
figure = "sparams.delta"
about = "Greatest |delta| from 10 MHz to 10 GHz, to stay below 1 (transistors)"

[[spec]]
name = "op1db"
figure = "model.op1db_dbm"
about = "Output 1 dB compression point (model, reported)"
"""


def make_run(tmp_path, label=True):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "table.md").write_text(TABLE)
    (run / "spec" / "values.csv").write_text(VALUES)
    if label:
        (run / "label.txt").write_text("extracted layout, make signoff at abc1234\n")
    (tmp_path / "config.toml").write_text(CONFIG)
    return run


def run_script(tmp_path, run, *extra):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "results_table.py"), str(run),
                           "--rst", str(tmp_path / "table.rst"), "--config", str(tmp_path / "config.toml"), *extra],
                          capture_output=True, text=True)


def test_typical_worst_and_source(tmp_path):
    run = make_run(tmp_path)
    readme = tmp_path / "README.md"
    readme.write_text(f"before\n{results_table.START}\nstale row\n{results_table.END}\nafter\n")
    result = run_script(tmp_path, run, "--readme", str(readme))
    assert result.returncode == 0, result.stderr
    text = readme.read_text()
    assert "| S21 at 2.44 GHz from a 50 ohm source | at least 9 dB | 18.1 dB | 15.3 dB (ff_cold) | transistors, extracted blocks |" in text
    assert "| Greatest \\|delta\\| from 10 MHz to 10 GHz, to stay below 1 | at most 1 | 0.75 | 0.8 (ss_hot) |" in text
    assert "| Output 1 dB compression point | reported | 7.72 dBm | 6.4 dBm (ff_cold) | model, fitted to extracted blocks |" in text
    assert "stale row" not in text and text.startswith("before") and text.endswith("after\n")
    assert "make signoff at abc1234" in (tmp_path / "table.rst").read_text()


def test_unfinished_run_fails(tmp_path):
    run = make_run(tmp_path, label=False)
    assert run_script(tmp_path, run).returncode != 0


def test_row_not_in_the_configuration_fails(tmp_path):
    run = make_run(tmp_path)
    (tmp_path / "config.toml").write_text(CONFIG.replace('name = "op1db"', 'name = "other"').replace("Output 1 dB", "Input 1 dB"))
    result = run_script(tmp_path, run)
    assert result.returncode != 0
    assert "no row of the configuration" in result.stderr


def test_garbled_table_fails(tmp_path):
    run = make_run(tmp_path)
    (run / "spec" / "table.md").write_text("nothing here\n")
    assert run_script(tmp_path, run).returncode != 0


def test_three_sigma_row_gives_mean_and_spread(tmp_path):
    run = make_run(tmp_path)
    (run / "spec" / "table.md").write_text(TABLE + "| Input stage mirror error, untrimmed, mean and 3 sigma "
                                           "(transistors, reported) | no limit | -14.975 | % | tt, 3sigma of 10 "
                                           "samples | -14.975 | 43.385 | measured (stretch) |\n")
    (run / "spec" / "values.csv").write_text(VALUES + 'mirror_error_input,"tt, 3sigma of 10 samples",-14.975,%,configured\n'
                                             'mirror_error_input,"tt, 3sigma of 10 samples",43.385,%,configured\n')
    (tmp_path / "config.toml").write_text(CONFIG + """
[[spec]]
name = "mirror_error_input"
figure = "mirror.error1_pct"
about = "Input stage mirror error, untrimmed, mean and 3 sigma (transistors, reported)"
""")
    result = run_script(tmp_path, run)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    text = (tmp_path / "table.rst").read_text()
    assert "mean 14.2 %, 3 sigma 29.18 % (tt, 10 samples; 10 samples understate this spread, and 30 samples at tt " \
        "give sigma 7.8 % against the first ratio" in text
    assert "-14.975" not in text


@pytest.mark.parametrize("figure, samples, remark", [
    ("mirror.error_pct", 10, "sigma 7.8 %"),
    ("mirror.error2_pct", 10, "sigma 4.7 %"),
    ("mirror.error1_pct", 30, ""),
    ("sparams.s21_db", 10, ""),
])
def test_wider_draw_beside_a_narrow_mirror_row(figure, samples, remark):
    text = results_table.wider_draw(figure, samples)
    assert (remark in text and "understate" in text) if remark else text == ""
