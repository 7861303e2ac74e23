"""Prints how long each bench's runs took in a sign-off run, from its run folders.

signoff writes each run of a deck into its own folder under build/signoff/NAME/spec/BENCH/RUN/,
starting with the command file run.log.cmd and ending with the deck's log run.log (and post.log for
a post script); a command bench's run starts with command.log.cmd and ends with command.log. A run's
time here is the last of those logs' modification times less that of its command file: it is read
off the files, not measured by a clock of this script.

    python3 tools/bench_times.py build/signoff/rolux     (the folder that holds spec/)

Prints one line a bench: its runs, the longest run and the sum; fails when the folder, a bench or
a run's files are missing.
"""

import os
import sys


class TimesError(Exception):
    pass


KINDS = (("run.log.cmd", ("run.log", "post.log")), ("command.log.cmd", ("command.log",)))


def run_kind(run_dir):
    """The command file and logs of a run folder (a deck's or a command bench's), or None."""
    found = [k for k in KINDS if os.path.isfile(os.path.join(run_dir, k[0]))]
    if len(found) > 1:
        raise TimesError(f"{run_dir}: both a deck's and a command's files")
    return found[0] if found else None


def run_seconds(run_dir):
    kind = run_kind(run_dir)
    if kind is None:
        raise TimesError(f"{run_dir}: no run.log.cmd or command.log.cmd")
    cmd, logs = kind
    ends = [os.path.join(run_dir, n) for n in logs]
    ends = [p for p in ends if os.path.isfile(p)]
    if not ends:
        raise TimesError(f"{run_dir}: no {logs[0]}")
    return max(os.path.getmtime(p) for p in ends) - os.path.getmtime(os.path.join(run_dir, cmd))


def bench_times(out_dir):
    spec = os.path.join(out_dir, "spec")
    if not os.path.isdir(spec):
        raise TimesError(f"no folder {spec}")
    result = {}
    for bench in sorted(os.listdir(spec)):
        bdir = os.path.join(spec, bench)
        if not os.path.isdir(bdir):
            continue
        runs = {}
        for run in sorted(os.listdir(bdir)):
            rdir = os.path.join(bdir, run)
            if os.path.isdir(rdir) and run_kind(rdir) is not None:
                runs[run] = run_seconds(rdir)
        if not runs:
            raise TimesError(f"{bdir}: no run folder")
        result[bench] = runs
    if not result:
        raise TimesError(f"{spec}: no bench")
    return result


def longest(runs):
    """(run, seconds) of the longest run."""
    name = max(runs, key=lambda k: runs[k])
    return name, runs[name]


def main(argv):
    if len(argv) != 2:
        print("usage: bench_times.py OUT_DIR", file=sys.stderr)
        return 2
    try:
        result = bench_times(argv[1])
    except TimesError as e:
        print(f"bench_times: {e}", file=sys.stderr)
        return 1
    for bench, runs in result.items():
        name, sec = longest(runs)
        print(f"{bench:18s} {len(runs):3d} runs, longest {sec / 60:6.1f} min ({name}), sum {sum(runs.values()) / 60:6.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
