#!/usr/bin/env python3
"""The pair's fitted plane in the single core model's parameters, so that the band-select search
can run on it unchanged: the pair's frequency, (1 + F_offset) times its tank's, is the single
model's with the inductance divided by (1 + F_offset)^2. Start-up and amplitude figures that the
pair's fit lacks are the single core's at the same corner, and the pushing terms are zero, since
the pair's fit has one supply.

usage: pair_plane.py PAIR_PARAMETERS SINGLE_PARAMETERS OUT
"""

import csv
import sys

SHARED = ("C_fixed", "C_unit", "C_var_half", "V_var_mid", "V_var_width", "Amp_fit", "Amp_per_code")
PUSHING = ("C_push_0", "C_push_1", "C_push_2", "C_push_3")


class PlaneError(Exception):
    pass


def read(path):
    try:
        with open(path) as handle:
            rows = list(csv.DictReader(handle))
        return {row["name"]: float(row["value"]) for row in rows}
    except OSError as error:
        raise PlaneError(f"cannot read {path}: {error.strerror}") from None
    except (KeyError, TypeError, ValueError):
        raise PlaneError(f"{path}: expected name,value rows of numbers") from None


def plane(pair, single):
    needed = set(SHARED) | {"L_diff", "F_offset"}
    missing = sorted(needed - set(pair))
    if missing:
        raise PlaneError(f"the pair's parameters lack {', '.join(missing)}")
    if "VDD_fit" not in single or any(name not in single for name in PUSHING):
        raise PlaneError("the single core's parameters lack VDD_fit or its pushing terms")
    if not -0.5 < pair["F_offset"] < 0.5:
        raise PlaneError(f"F_offset {pair['F_offset']} is not a fraction")
    merged = dict(single)
    merged.update({name: pair[name] for name in SHARED})
    merged["L_diff"] = pair["L_diff"] / (1 + pair["F_offset"]) ** 2
    merged.update({name: 0.0 for name in PUSHING})
    return merged


def main(argv):
    if len(argv) != 4:
        print(__doc__.splitlines()[-1], file=sys.stderr)
        return 2
    try:
        merged = plane(read(argv[1]), read(argv[2]))
    except PlaneError as error:
        print(f"pair_plane: {error}", file=sys.stderr)
        return 1
    with open(argv[3], "w") as handle:
        handle.write("name,value\n")
        for name in sorted(merged):
            handle.write(f"{name},{merged[name]:.9g}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
