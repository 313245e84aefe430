import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "calibrate_testmode.py"
POST = ROOT / "tests" / "cases" / "testmode_post_tt.log"


def calibrate(run, out):
    return subprocess.run([sys.executable, str(SCRIPT), "--from-run", str(run), "--out", str(out)],
                          capture_output=True, text=True, cwd=ROOT)


def test_table_from_a_run(tmp_path):
    shutil.copy(POST, tmp_path / "post.log")
    out = tmp_path / "table.txt"
    assert calibrate(tmp_path, out).returncode == 0
    # offset = pad_mix_gain_db - ratio_db = 17.463 - 0.0217, the sign as the post adds it
    assert out.read_text().splitlines()[-1] == "0.0217 17.4413"


def test_missing_run_fails(tmp_path):
    run = calibrate(tmp_path, tmp_path / "table.txt")
    assert run.returncode != 0
    assert "no testmode log" in run.stderr
    assert not (tmp_path / "table.txt").exists()


def test_garbled_run_fails(tmp_path):
    (tmp_path / "post.log").write_text("ratio_db = nan?\npad_mix_gain_db = 17.4\n")
    run = calibrate(tmp_path, tmp_path / "table.txt")
    assert run.returncode != 0
    assert not (tmp_path / "table.txt").exists()


def test_not_a_number_fails(tmp_path):
    (tmp_path / "post.log").write_text("ratio_db = nan\npad_mix_gain_db = 17.4\n")
    run = calibrate(tmp_path, tmp_path / "table.txt")
    assert run.returncode != 0
    assert "not a number" in run.stderr
