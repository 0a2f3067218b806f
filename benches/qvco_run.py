"""Decks of the quadrature pair's command benches, built from the plain decks for one corner."""

import os
import re

import spice_run
from measure import MeasureError

QCORE = ".include $ROOT/spice/alcora_qcore.spice"
# inner nets of the cores as the drawn pair's flat extraction names them
FLAT = ("xq.xqcore.xcore_i_", "xq.xqcore.xcore_q_")
# bank switches whose nets a deck probes, by the driver on their gate
SWITCHES = {"unit0": "drive0", "unit3": "drive2"}


def read_deck(root, name):
    with open(os.path.join(root, "benches", name)) as handle:
        return handle.read()


def qcore_cell(netlist):
    """The drawn pair's extracted subcircuit in the corner's netlist, or None while the pair is
    simulated from its schematic."""
    with open(netlist) as handle:
        text = handle.read()
    found = re.search(r"^\.subckt\s+alcora_qcore\s.*?^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    return found.group(0) if found else None


def pair_deck(template, header, netlist, root):
    """A pair deck with the kit's cells replaced by the corner's header and netlist.

    Once the pair's cell is drawn, the netlist holds its extraction, and the schematic that the
    deck includes would define the cell a second time, so the include is dropped then.
    """
    if template.count(QCORE) != 1:
        raise MeasureError("a pair deck no longer includes the pair's schematic")
    if qcore_cell(netlist) is not None:
        template = template.replace(QCORE, "")
    return spice_run.corner_netlist(template, header, netlist, root)


def switch_nets(cell, core, driver):
    """The two nets of the first bank switch in cell whose gate is the core's driver."""
    for line in cell.splitlines():
        fields = line.split()
        if len(fields) >= 6 and fields[0][0] in "XxMm" and fields[2] == f"{core}_{driver}" and "nfet" in fields[5]:
            return fields[1], fields[3]
    raise MeasureError(f"no bank switch on {core}_{driver} in the pair's extraction")


def inner_nets(deck, cell):
    """The deck with its probes of the cores' inner nets named as the simulated netlist has them.

    The schematic reaches them through each core's instance (xcore_i.var_p). The extraction is
    flat (xcore_i_var_p) and keeps only the labels that survive Magic's flattening, so a bank
    switch whose nets lost theirs is found by the driver on its gate.
    """
    if cell is None:
        for prefix in FLAT:
            deck = deck.replace(prefix, prefix[:-1] + ".")
        return deck
    for prefix in FLAT:
        core = prefix[-2]
        for unit, driver in SWITCHES.items():
            names = [f"xcore_{core}_{unit}_{side}" for side in "ab"]
            if not all(re.search(rf"\s{name}\s", cell) for name in names):
                for name, net in zip(names, switch_nets(cell, core, driver)):
                    deck = re.sub(rf"xq\.xqcore\.{name}\b", f"xq.xqcore.{net}", deck)
    return deck


def replace_once(deck, old, new):
    if deck.count(old) != 1:
        raise MeasureError(f"a deck no longer has exactly one {old!r}")
    return deck.replace(old, new)


def into(deck, folder):
    """The deck with its tables written into folder."""
    return deck.replace("wrdata ", f"wrdata {folder}/")
