#!/usr/bin/env python3
"""Wiring capacitance of the core's mirrored nets, from its capacitance-only extraction.

usage: balance.py EXTRACTED OUTPUT
"""

import re
import sys

PAIRS = (("tank_p", "tank_n"), ("src_p", "src_n"), ("gate_p", "gate_n"), ("var_p", "var_n"))
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)f?", re.IGNORECASE)


class ParseError(Exception):
    pass


def farads(text):
    found = NUMBER.fullmatch(text)
    if not found:
        raise ParseError(f"no capacitance in {text!r}")
    return float(found.group(1)) * SCALE[found.group(2).lower()]


def read(path):
    """Coupling capacitance in F between each two nets, keyed by the sorted pair of names."""
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise ParseError(f"cannot read {path}: {error.strerror}")

    couplings = {}
    inside = False
    for number, line in enumerate(lines, 1):
        words = line.split()
        where = f"{path}:{number}"
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = True
        elif head == ".ends":
            inside = False
        elif not inside:
            raise ParseError(f"{where}: outside the subcircuit: {line.strip()}")
        elif head.startswith("x") and len(words) >= 3:
            continue
        elif head.startswith("c") and len(words) == 4:
            try:
                value = farads(words[3])
            except ParseError as error:
                raise ParseError(f"{where}: {error}")
            key = tuple(sorted(words[1:3]))
            couplings[key] = couplings.get(key, 0.0) + value
        else:
            raise ParseError(f"{where}: cannot parse: {line.strip()}")
    if inside:
        raise ParseError(f"{path}: no .ends")
    if not couplings:
        raise ParseError(f"{path}: no capacitance")
    return couplings


def rename(couplings):
    """Map flattened names such as xcore_gate_p onto the mirrored nets' own names."""
    wanted = {net for pair in PAIRS for net in pair}
    names = {}
    for key in couplings:
        for name in key:
            found = re.fullmatch(r"(?:x\w*?_)?(" + "|".join(wanted) + ")", name)
            own = found.group(1) if found else name
            if names.setdefault(name, own) != own:
                raise ParseError(f"net {name} is ambiguous")
    sources = {}
    for name, own in names.items():
        if own in wanted and sources.setdefault(own, name) != name:
            raise ParseError(f"both {sources[own]} and {name} are {own}")
    missing = sorted(wanted - set(sources))
    if missing:
        raise ParseError(f"no net {', '.join(missing)} in the extraction")

    renamed = {}
    for (first, second), value in couplings.items():
        key = tuple(sorted((names[first], names[second])))
        renamed[key] = renamed.get(key, 0.0) + value
    return renamed


def imbalance(first, second):
    mean = (first + second) / 2.0
    share = 0.0 if mean == 0 else (second - first) / mean * 100.0
    return 0.0 if round(share, 1) == 0 else share


def balance(couplings):
    """Rows of totals, couplings within each pair and couplings across pairs, all in fF."""
    total = {}
    for (first, second), value in couplings.items():
        total[first] = total.get(first, 0.0) + value * 1e15
        total[second] = total.get(second, 0.0) + value * 1e15

    def between(a, b):
        return couplings.get(tuple(sorted((a, b))), 0.0) * 1e15

    totals = []
    for p, n in PAIRS:
        totals.append((p, n, total[p], total[n], between(p, n), imbalance(total[p], total[n])))

    across = []
    for index, (a_p, a_n) in enumerate(PAIRS):
        for b_p, b_n in PAIRS[index + 1:]:
            for first, second in (((a_p, b_p), (a_n, b_n)), ((a_p, b_n), (a_n, b_p))):
                one, other = between(*first), between(*second)
                if one or other:
                    across.append((first, second, one, other, imbalance(one, other)))
    return totals, across


def worst(totals, across):
    """The total with the largest imbalance in percent and the coupling with the largest difference in fF."""
    total = max(totals, key=lambda row: abs(row[5]))
    coupling = max(across, key=lambda row: abs(row[3] - row[2])) if across else None
    return total, coupling


def table(header, rows):
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def report(couplings, command, source):
    totals, across = balance(couplings)
    worst_total, worst_coupling = worst(totals, across)
    lines = [f".. written by layout/balance.py, run as: {command}", "",
             "Core balance", "============", "",
             f"Wiring capacitance of the mirrored nets of alcora_core, read from the extracted layout in {source}.",
             "Device capacitance is not included. The imbalance is the second figure less the first, over their mean.",
             ""]
    lines += table(("first", "second", "first (fF)", "second (fF)", "between (fF)", "imbalance (%)"),
                   [(p, n, f"{cp:.2f}", f"{cn:.2f}", f"{c:.2f}", f"{share:+.1f}")
                    for p, n, cp, cn, c, share in totals])
    lines += [""]
    lines += table(("coupling", "mirror", "coupling (fF)", "mirror (fF)", "imbalance (%)"),
                   [(" to ".join(first), " to ".join(second), f"{one:.2f}", f"{other:.2f}", f"{share:+.1f}")
                    for first, second, one, other, share in across])
    lines += ["", f"Largest imbalance of a total: {worst_total[0]} against {worst_total[1]}, "
              f"{worst_total[5]:+.1f}%."]
    if worst_coupling:
        first, second, one, other, share = worst_coupling
        lines += [f"Largest difference of a coupling: {' to '.join(first)} against {' to '.join(second)}, "
                  f"{other - one:+.2f} fF ({share:+.1f}%)."]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 2:
        print("usage: balance.py EXTRACTED OUTPUT", file=sys.stderr)
        return 2
    extracted, output = argv
    command = " ".join(["python3 layout/balance.py"] + argv)
    try:
        text = report(rename(read(extracted)), command, extracted)
    except ParseError as error:
        print(f"balance: {error}", file=sys.stderr)
        return 1
    with open(output, "w") as handle:
        handle.write(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
