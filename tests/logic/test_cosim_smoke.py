import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def test_cosim_smoke(tmp_path):
    result = subprocess.run(["make", "-s", "cosim-smoke", f"COSIM_DIR={tmp_path}"], cwd=ROOT,
                            capture_output=True, text=True, timeout=1800)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert result.stdout.count("PASS ") == 2 and "FAIL" not in output, output
