"""Icarus runs of the logic benches: run folder, compile, simulate."""
import os
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class SimError(Exception):
    """A missing tool, a failed compile, a simulation that exits non-zero or prints $fatal or $error."""


def run_dir(prefix):
    """$SIGNOFF_DIR, else a new temporary folder: each run compiles into its own and keeps nothing."""
    d = os.environ.get("SIGNOFF_DIR")
    if d:
        os.makedirs(d, exist_ok=True)
        return d
    return tempfile.mkdtemp(prefix=prefix)


def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise SimError("%s not found on PATH" % name)
    return path


def compile_sv(sources, out):
    """iverilog -g2012 of the project files `sources` (paths from the root) into `out`."""
    paths = [os.path.join(ROOT, s) for s in sources]
    for p in paths:
        if not os.path.isfile(p):
            raise SimError("missing source %s" % p)
    if os.path.exists(out):
        os.remove(out)
    c = subprocess.run([_tool("iverilog"), "-g2012", "-o", out] + paths,
                       capture_output=True, text=True)
    if c.returncode != 0 or not os.path.isfile(out):
        raise SimError("iverilog failed (exit %d): %s" % (c.returncode, (c.stdout + c.stderr)[-2000:]))


def simulate(vvp, args, log, cwd):
    """vvp -n VVP ARGS in cwd; the output goes to `log` and is returned."""
    c = subprocess.run([_tool("vvp"), "-n", vvp] + list(args), capture_output=True, text=True, cwd=cwd)
    text = c.stdout + c.stderr
    with open(log, "w") as f:
        f.write(text)
    if c.returncode != 0:
        raise SimError("vvp exit %d (%s): %s" % (c.returncode, log, text[-1500:]))
    for line in text.splitlines():
        if line.startswith(("FATAL", "ERROR", "Error")) or "VVP ERROR" in line:
            raise SimError("simulation error (%s): %s" % (log, line))
    return text


def self_checking_main(tag, sources, cases, run_case, errors=()):
    """A self-checking bench: compile into the run folder, run each case, print its line and
    `failures = N` (checks missed); 1 when a compile, run or trace fails. run_case(case, folder, vvp)
    gives ([(name, ok, text)], line)."""
    try:
        d = run_dir(tag + "_")
        vvp = os.path.join(d, tag + ".vvp")
        compile_sv(sources, vvp)
        failures = 0
        for c in cases:
            checks, line = run_case(c, d, vvp)
            failures += sum(1 for _, ok, _ in checks if not ok)
            print(line, flush=True)
    except (SimError, OSError) + tuple(errors) as e:
        print("%s: %s" % (tag, e), file=sys.stderr)
        return 1
    print("failures = %d" % failures)
    return 0
