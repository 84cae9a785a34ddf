import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_settle_include_is_current():
    # the AC benches' nodesets follow cells/: a stale list leaves new nets without a start value
    done = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "settle.py"), "--check"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout
