#!/usr/bin/env python3
"""Wiring capacitance of the core's mirrored nets, or of the quadrature pair's I against its Q,
from a capacitance-only extraction.

usage: balance.py [--pair] EXTRACTED OUTPUT
"""

import re
import sys

PAIRS = (("tank_p", "tank_n"), ("src_p", "src_n"), ("gate_p", "gate_n"), ("var_p", "var_n"))
QUADRATURE = (("i_tank_p", "q_tank_p"), ("i_tank_n", "q_tank_n"), ("i_src_p", "q_src_p"), ("i_src_n", "q_src_n"),
              ("i_gate_p", "q_gate_p"), ("i_gate_n", "q_gate_n"), ("couple_ip", "couple_qp"),
              ("couple_in", "couple_qn"), ("i_var_p", "q_var_p"), ("i_var_n", "q_var_n"))
# the pair's report leaves out couplings that would print as 0.00 fF on both sides
SHOWN_FF = 0.005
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


def merged(couplings, names):
    """couplings with every net under its name in names, couplings that meet summed."""
    renamed = {}
    for (first, second), value in couplings.items():
        key = tuple(sorted((names[first], names[second])))
        renamed[key] = renamed.get(key, 0.0) + value
    return renamed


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

    return merged(couplings, names)


def imbalance(first, second):
    mean = (first + second) / 2.0
    share = 0.0 if mean == 0 else (second - first) / mean * 100.0
    return 0.0 if round(share, 1) == 0 else share


def wiring(couplings):
    """Each net's total wiring capacitance in fF, and a function giving the coupling in fF
    between two nets."""
    total = {}
    for (first, second), value in couplings.items():
        total[first] = total.get(first, 0.0) + value * 1e15
        total[second] = total.get(second, 0.0) + value * 1e15

    def between(a, b):
        return couplings.get(tuple(sorted((a, b))), 0.0) * 1e15

    return total, between


def balance(couplings):
    """Rows of totals, couplings within each pair and couplings across pairs, all in fF."""
    total, between = wiring(couplings)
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


def rename_pair(couplings):
    """Map the pair's flattened core nets, such as xcore_i_var_p, onto i_var_p and the like."""
    names = {}
    for key in couplings:
        for name in key:
            found = re.fullmatch(r"xcore_([iq])_(\w+)", name)
            names[name] = f"{found.group(1)}_{found.group(2)}" if found else name
    sources = {}
    for name, own in names.items():
        if sources.setdefault(own, name) != name:
            raise ParseError(f"both {sources[own]} and {name} are {own}")
    wanted = {net for pair in QUADRATURE for net in pair}
    missing = sorted(wanted - set(sources))
    if missing:
        raise ParseError(f"no net {', '.join(missing)} in the extraction")

    return merged(couplings, names)


def quarter_turn(name):
    """The net that takes the place of name when the pair turns by a quarter period: I's nets
    become Q's, and Q's become I's with p and n exchanged, because the coupling takes Q's drains
    to I's gates as they are and I's drains to Q's gates crossed."""
    for own, other in (("i_", "q_"), ("couple_i", "couple_q")):
        if name.startswith(own):
            return other + name[len(own):]
    for own, other in (("q_", "i_"), ("couple_q", "couple_i")):
        if name.startswith(own):
            rest = name[len(own):]
            if rest in ("p", "n") or rest[-2:] in ("_p", "_n"):
                rest = rest[:-1] + {"p": "n", "n": "p"}[rest[-1]]
            return other + rest
    raise ParseError(f"net {name} belongs to neither core")


def pair_balance(couplings):
    """Rows of I's totals against Q's, couplings within I against those within Q, and couplings
    between the cores against their quarter-turn images, all in fF."""
    total, between = wiring(couplings)
    totals = [(i, q, total[i], total[q], between(i, q), imbalance(total[i], total[q])) for i, q in QUADRATURE]

    within, across = [], []
    nets_i = [i for i, _ in QUADRATURE]
    nets_q = [q for _, q in QUADRATURE]
    for index, a in enumerate(nets_i):
        for b in nets_i[index + 1:]:
            image = (quarter_turn(a), quarter_turn(b))
            one, other = between(a, b), between(*image)
            if max(one, other) >= SHOWN_FF:
                within.append(((a, b), image, one, other, imbalance(one, other)))
        for b in nets_q:
            image = (quarter_turn(a), quarter_turn(b))
            one, other = between(a, b), between(*image)
            if max(one, other) >= SHOWN_FF:
                across.append(((a, b), image, one, other, imbalance(one, other)))
    return totals, within, across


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


def pair_report(couplings, command, source):
    totals, within, across = pair_balance(couplings)
    worst_total, worst_coupling = worst(totals, within + across)

    def rows(found):
        return [(" to ".join(first), " to ".join(second), f"{one:.2f}", f"{other:.2f}", f"{share:+.1f}")
                for first, second, one, other, share in found]

    lines = [f".. written by layout/balance.py, run as: {command}", "",
             "Pair balance", "============", "",
             f"Wiring capacitance of the nets of I against those of Q in alcora_qcore, read from the extracted "
             f"layout in {source}.",
             "Device capacitance is not included. The imbalance is the second figure less the first, over their mean.",
             ""]
    lines += table(("I", "Q", "I (fF)", "Q (fF)", "between (fF)", "imbalance (%)"),
                   [(i, q, f"{ci:.2f}", f"{cq:.2f}", f"{c:.2f}", f"{share:+.1f}")
                    for i, q, ci, cq, c, share in totals])
    lines += ["", "Couplings within I against the same couplings within Q.", ""]
    lines += table(("in I", "in Q", "I (fF)", "Q (fF)", "imbalance (%)"), rows(within))
    lines += ["", "Couplings between the cores, each against the coupling that takes its place when the pair "
              "turns by a quarter period (I to Q, and Q to I with p and n exchanged).", ""]
    lines += table(("coupling", "quarter turn", "coupling (fF)", "turned (fF)", "imbalance (%)"), rows(across))
    lines += ["", f"Largest imbalance of a total: {worst_total[0]} against {worst_total[1]}, "
              f"{worst_total[5]:+.1f}% ({worst_total[3] - worst_total[2]:+.2f} fF)."]
    if worst_coupling:
        first, second, one, other, share = worst_coupling
        lines += [f"Largest difference of a coupling: {' to '.join(first)} against {' to '.join(second)}, "
                  f"{other - one:+.2f} fF."]
    return "\n".join(lines) + "\n"


def main(argv):
    pair = argv[:1] == ["--pair"]
    files = argv[1:] if pair else argv
    if len(files) != 2:
        print("usage: balance.py [--pair] EXTRACTED OUTPUT", file=sys.stderr)
        return 2
    extracted, output = files
    command = " ".join(["python3 layout/balance.py"] + argv)
    try:
        if pair:
            text = pair_report(rename_pair(read(extracted)), command, extracted)
        else:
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
