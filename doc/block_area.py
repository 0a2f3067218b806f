#!/usr/bin/env python3
"""Area of each schematic block estimated from its devices, for the datasheet.

Each device gets a footprint from its drawn size plus the spacing that the kit's generators put
around it, and the sum is scaled by the drawn core's ratio of cell area to device footprint, so
that wiring and spacing are counted as they were in the one block that is drawn.

usage: block_area.py [DRAWN_CORE_UM2]
"""

import os
import re
import sys

SPICE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "spice")
BLOCKS = ("alcora_core", "alcora_bias", "alcora_tank_bias", "alcora_vvar_buffer", "alcora_buffer", "alcora_prescaler")
DRAWN_CORE_UM2 = 8116.7

# margins in um around the drawn body
MIM_MARGIN = 2.0
RES_WIDTH_MARGIN = 1.4
RES_LENGTH_MARGIN = 4.0
FET_WIDTH_MARGIN = 1.0
FET_FINGER_PITCH = 0.8


def value(line, name, default=None):
    found = re.search(rf"\b{name}=([0-9.eE+-]+)", line)
    if found:
        return float(found.group(1))
    if default is None:
        raise SystemExit(f"block_area: no {name} in {line.strip()}")
    return default


def footprint(line):
    """Footprint in um2 of one device line, or 0 for a line that is no device."""
    if "cap_mim_m3_1" in line:
        return (value(line, "w") + MIM_MARGIN) * (value(line, "l") + MIM_MARGIN)
    if "res_high_po" in line:
        return (value(line, "w") + RES_WIDTH_MARGIN) * (value(line, "l") + RES_LENGTH_MARGIN)
    if "fet_01v8" in line:
        fingers = value(line, "nf", 1)
        width = value(line, "w") / fingers
        return (width + FET_WIDTH_MARGIN) * (fingers * (value(line, "l") + FET_FINGER_PITCH) + FET_FINGER_PITCH)
    return 0.0


def devices(block):
    with open(os.path.join(SPICE, block + ".spice")) as handle:
        lines = [line for line in handle if line.lower().startswith("x")]
    # a kit device with m= stands for m copies
    return sum(footprint(line.split("$")[0]) * value(line.split("$")[0], "m", 1) for line in lines)


def main(argv):
    drawn = float(argv[0]) if argv else DRAWN_CORE_UM2
    sums = {block: devices(block) for block in BLOCKS}
    scale = drawn / sums["alcora_core"]
    print(f"drawn core over its device footprint = {scale:.3f}")
    for block in BLOCKS[1:]:
        print(f"{block}_devices_um2 = {sums[block]:.0f}")
        print(f"{block}_estimate_um2 = {sums[block] * scale:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
