import subprocess
import sys

from conftest import ROOT

SCRIPT = ROOT / "benches" / "crossings_table.py"
CONFIG = ROOT / "signoff" / "smidgeram.limits.toml"


def table(folder, lines):
    (folder / "hold_snm.log").write_text("\n".join(lines) + "\n")
    return subprocess.run([sys.executable, SCRIPT, folder, "hold_snm", "--config", CONFIG, "--corners", "typical",
                           "--temps", "0,70", "--vdds", "0.55"], capture_output=True, text=True)


def test_every_figure_passes(tmp_path):
    result = table(tmp_path, ["hold_snm typical temp=0.0 vdd=0.55: snm_mv=226.27",
                              "hold_snm typical temp=70.0 vdd=0.55: snm_mv=180.5"])
    assert result.returncode == 0
    assert "| typical | tt | 70 | 0.55 | 180.5 |" in result.stdout


def test_stopped_run_fails(tmp_path):
    result = table(tmp_path, ["hold_snm typical temp=0.0 vdd=0.55: snm_mv=226.27",
                              "hold_snm typical temp=70.0 vdd=0.55: ngspice stopped; see run.log"])
    assert result.returncode == 1
    assert "| typical | tt | 70 | 0.55 | FAIL |" in result.stdout


def test_missing_combination_fails(tmp_path):
    assert table(tmp_path, ["hold_snm typical temp=0.0 vdd=0.55: snm_mv=226.27"]).returncode == 1


def test_unprinted_figure_fails(tmp_path):
    result = table(tmp_path, ["hold_snm typical temp=0.0 vdd=0.55: snm_mv=none",
                              "hold_snm typical temp=70.0 vdd=0.55: snm_mv=180.5"])
    assert result.returncode == 1


def test_missing_log_fails(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, tmp_path, "read_path", "--config", CONFIG, "--corners", "typical",
                             "--temps", "0", "--vdds", "0.55"], capture_output=True, text=True)
    assert result.returncode == 1
