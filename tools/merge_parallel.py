"""Merge the parallel fingers of a flat extracted netlist into one instance each.

Usage: merge_parallel.py IN.spice OUT.spice
"""
import re
import sys

MOS = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
OTHER = re.compile(r"^sky130_fd_pr__(cap_mim_m3_[12]|res_\w+)$")
PARAM = re.compile(r"^(\w+)=(\S+)$")
SIZE_KEYS = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def number(text):
    """A SPICE number with an optional scale suffix (k, u, n, ...) as a float."""
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match[1]) * scale.get(match[2] or "", 1.0)


def parse_mos(words, lineno):
    """(name, d, g, s, b, model, {param: float}) of an X line naming a kit transistor."""
    if len(words) < 6 or not MOS.match(words[5]):
        raise NetlistError(f"line {lineno}: not a four-pin kit transistor: {' '.join(words)}")
    params = {}
    for word in words[6:]:
        match = PARAM.match(word)
        if not match:
            raise NetlistError(f"line {lineno}: unreadable parameter {word!r}")
        params[match[1].lower()] = number(match[2])
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"line {lineno}: transistor without {key}")
    # the merged card carries w, l and the four junction sizes only: any other parameter (m, mult,
    # nf, sa, ...) would be lost, so it fails here rather than being dropped
    others = sorted(set(params) - {"w", "l", *SIZE_KEYS})
    if others:
        raise NetlistError(f"line {lineno}: transistor parameters the merge does not carry: {', '.join(others)}")
    return words[0], words[1], words[2], words[3], words[4], words[5], params


def merge(lines):
    """The merged netlist's lines and a summary (fingers in, instances out, dummies dropped).

    Each finger extracts as one instance, and each instance costs the simulator a full model
    evaluation. Fingers with the same model, W and L, the same gate and bulk and the same drain and
    source (either way round) become one instance with m = N (ngspice multiplies the instance) and
    mult = N (the kit's mismatch terms scale as 1/sqrt(W L mult), so a merged group draws the spread
    of N fingers, not of one). Their ad, as, pd and ps are averaged, a swapped finger's drain and
    source values swapped, so each net keeps its total junction area and perimeter. A transistor
    whose four pins are one net (a shorted dummy) is dropped. Capacitors, resistors and comments are
    copied unchanged; any other line fails, never copied on trust."""
    out, groups, order = [], {}, []
    inside = ended = False
    fingers = dummies = 0
    for lineno, raw in enumerate(lines, 1):
        line = raw.rstrip("\n")
        words = line.split()
        if not words or line.startswith("*"):
            out.append(line)
            continue
        if line.startswith("+"):
            raise NetlistError(f"line {lineno}: continuation lines are not read; give a netlist one card a line")
        head = words[0].lower()
        if head == ".subckt":
            if inside or ended:
                raise NetlistError(f"line {lineno}: a second .subckt: give one flat cell")
            inside = True
            out.append(line)
            continue
        if head == ".ends":
            if not inside:
                raise NetlistError(f"line {lineno}: .ends without .subckt")
            out.append(None)  # the merged transistors go here
            out.append(line)
            inside, ended = False, True
            continue
        if not inside:
            raise NetlistError(f"line {lineno}: a card outside the cell: {line}")
        if head.startswith("c") and len(words) == 4:
            number(words[3])
            out.append(line)
            continue
        model_at = next((i for i, word in enumerate(words) if word.startswith("sky130_fd_pr__")), None)
        if head.startswith("x") and model_at in (3, 4) and OTHER.match(words[model_at]):
            out.append(line)
            continue
        if head.startswith("x") and model_at == 5:
            name, d, g, s, b, model, params = parse_mos(words, lineno)
            fingers += 1
            if d == g == s == b:
                dummies += 1
                continue
            a, c = sorted((d, s))
            key = (model, round(params["w"], 6), round(params["l"], 6), g, b, a, c)
            if key not in groups:
                groups[key] = []
                order.append(key)
            groups[key].append((name, d, params))
            continue
        raise NetlistError(f"line {lineno}: not understood: {line}")
    if not ended:
        raise NetlistError("no complete .subckt ... .ends in the netlist")
    merged = []
    for key in order:
        model, w, l, g, b, a, c = key
        members = groups[key]
        n = len(members)
        sums = dict.fromkeys(SIZE_KEYS, 0.0)
        for _, d, params in members:
            straight = d == a
            sums["ad"] += params.get("ad" if straight else "as", 0.0)
            sums["as"] += params.get("as" if straight else "ad", 0.0)
            sums["pd"] += params.get("pd" if straight else "ps", 0.0)
            sums["ps"] += params.get("ps" if straight else "pd", 0.0)
        sizes = " ".join(f"{k}={sums[k] / n:.6g}" for k in SIZE_KEYS)
        mult = f" m={n} mult={n}" if n > 1 else ""
        merged.append(f"{members[0][0]} {a} {g} {c} {b} {model} {sizes} w={w:.6g} l={l:.6g}{mult}")
    slot = out.index(None)
    out[slot:slot + 1] = merged
    summary = {"fingers": fingers, "instances": len(merged), "dummies": dummies}
    return out, summary


def main(argv):
    if len(argv) != 3:
        print(__doc__.split("\n")[2], file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            lines = handle.readlines()
        out, summary = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"merge_parallel: {error}", file=sys.stderr)
        return 1
    header = (f"* generated by tools/merge_parallel.py from {argv[1]}: {summary['fingers']} transistors "
              f"as {summary['instances']} instances, {summary['dummies']} shorted dummies dropped")
    with open(argv[2], "w") as handle:
        handle.write("\n".join([header] + out) + "\n")
    print(header[2:])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
