"""Bench log follower"""
import subprocess
import sys
from pathlib import Path

FOLLOW = Path(__file__).resolve().parent.parent / "benches" / "follow.py"

WRITER = """
import sys, time
from pathlib import Path
log = Path(sys.argv[1]) / "spec" / "loop" / "tt" / "command.log"
log.parent.mkdir(parents=True, exist_ok=True)
with log.open("w") as out:
    for step in range(3):
        out.write(f"step {step}\\n")
        out.flush()
        time.sleep(1.0)
sys.exit(int(sys.argv[2]))
"""


def run(folder, status):
    return subprocess.run([sys.executable, str(FOLLOW), str(folder), "--", sys.executable, "-c", WRITER,
                           str(folder), str(status)], capture_output=True, text=True, timeout=60)


def test_lines_shown_with_point_and_status_kept(tmp_path):
    done = run(tmp_path, 3)
    assert done.returncode == 3
    shown = [line for line in done.stdout.splitlines() if line.startswith("[tt]")]
    assert shown[:2] == ["[tt] step 0", "[tt] step 1"]


def test_earlier_run_not_repeated(tmp_path):
    old = tmp_path / "spec" / "loop" / "tt" / "command.log"
    old.parent.mkdir(parents=True)
    old.write_text("old line\n")
    done = run(tmp_path, 0)
    assert done.returncode == 0
    assert "old line" not in done.stdout


def test_usage_error():
    done = subprocess.run([sys.executable, str(FOLLOW), "x"], capture_output=True, text=True)
    assert done.returncode == 2
