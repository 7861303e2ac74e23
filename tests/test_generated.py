"""The regular netlist parts equal what their generator (ip/gen_regular.py) types out."""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_regular_parts_match_generator():
    r = subprocess.run([sys.executable, os.path.join(ROOT, "ip", "gen_regular.py"), "--check"],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
