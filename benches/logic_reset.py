"""logic_reset: outputs of the logic top unknown after reset (Icarus)."""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import logic_sim as ls  # noqa: E402

OUTPUTS = [("trim", 7), ("rst_int", 1), ("busy", 1), ("done", 1), ("code_pre", 15), ("code_post", 15),
           ("word", 24), ("valid", 1)]
MIN_CHECKS = 63          # the checks tb/rolux_logic_reset_tb.sv makes
SOURCES = ["rtl/rolux_cal.sv", "rtl/rolux_sinc3.sv", "rtl/rolux_logic.sv", "tb/rolux_logic_reset_tb.sv"]

_VALUE = re.compile(r"^[01xzXZ]+$")


def parse(text, min_checks=MIN_CHECKS):
    """{output: True if any check showed an x or z bit} from the test's output; raises ValueError."""
    unknown = {name: False for name, _ in OUTPUTS}
    checks = 0
    end = None
    for line in text.splitlines():
        tok = line.split()
        if not tok:
            continue
        if tok[0] == "chk":
            if len(tok) != 3 + 2 * len(OUTPUTS):
                raise ValueError("check line with %d fields: %r" % (len(tok), line))
            if not tok[2].lstrip("-").isdigit():
                raise ValueError("check line without a clock: %r" % line)
            for k, (name, width) in enumerate(OUTPUTS):
                got, value = tok[3 + 2 * k], tok[4 + 2 * k]
                if got != name:
                    raise ValueError("expected %s, read %s: %r" % (name, got, line))
                if len(value) != width or not _VALUE.match(value):
                    raise ValueError("%s is not %d binary digits: %r" % (name, width, line))
                if re.search("[xzXZ]", value):
                    unknown[name] = True
            checks += 1
        elif tok[0] == "end":
            if len(tok) != 3 or tok[1] != "checks" or not tok[2].isdigit() or end is not None:
                raise ValueError("garbled end line: %r" % line)
            end = int(tok[2])
    if end is None:
        raise ValueError("no end line: the test did not finish")
    if end != checks:
        raise ValueError("end line says %d checks, %d check lines read" % (end, checks))
    if checks < min_checks:
        raise ValueError("%d checks, the test makes %d" % (checks, min_checks))
    return unknown


def main():
    try:
        d = ls.run_dir("logic_reset_")
        vvp = os.path.join(d, "rolux_logic_reset.vvp")
        ls.compile_sv(SOURCES, vvp)
        text = ls.simulate(vvp, [], os.path.join(d, "logic_reset.log"), d)
        unknown = parse(text)
    except (ls.SimError, ValueError, OSError) as e:
        print("logic_reset: %s" % e, file=sys.stderr)
        return 1
    for name, _ in OUTPUTS:
        print("%-9s %s" % (name, "unknown at a check" if unknown[name] else "known at every check"))
    print("unknown_outputs = %d" % sum(unknown.values()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
