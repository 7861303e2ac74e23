"""Bench run times and core-minutes of a sign-off run, read off its run folders' file times.

    python3 tools/bench_times.py [--cores logic_flow=2] build/signoff/rolux build/signoff/int1_core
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


BUDGET_CORE_MIN = 240         # the benches' sum, on 8 cores


def core_minutes(result, cores):
    """{bench: core-minutes}: each run's time times the cores it used (1 unless named in cores)."""
    return {b: sum(runs.values()) * cores.get(b, 1) / 60 for b, runs in result.items()}


def parse_cores(items):
    cores = {}
    for item in items:
        name, sep, n = item.partition("=")
        if not sep or not name or not n.isdigit() or int(n) < 1:
            raise TimesError(f"--cores {item!r}: not BENCH=N")
        cores[name] = int(n)
    return cores


def main(argv):
    args = argv[1:]
    items = []
    while len(args) >= 2 and args[0] == "--cores":
        items.append(args[1])
        args = args[2:]
    if not args or any(a.startswith("-") for a in args):
        print("usage: bench_times.py [--cores BENCH=N ...] OUT_DIR [OUT_DIR ...]", file=sys.stderr)
        return 2
    total = 0.0
    try:
        cores = parse_cores(items)
        for out_dir in args:
            result = bench_times(out_dir)
            cm = core_minutes(result, cores)
            print(f"-- {os.path.basename(os.path.normpath(out_dir))}")
            for bench, runs in result.items():
                name, sec = longest(runs)
                print(f"{bench:18s} {len(runs):3d} runs, longest {sec / 60:6.1f} min ({name}), "
                      f"{cm[bench]:6.1f} core-min" + (f" ({cores[bench]} cores a run)" if bench in cores else ""))
            total += sum(cm.values())
    except TimesError as e:
        print(f"bench_times: {e}", file=sys.stderr)
        return 1
    print(f"sum {total:.1f} core-minutes, budget {BUDGET_CORE_MIN}: "
          + ("within it" if total <= BUDGET_CORE_MIN else "OVER IT"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
