#!/usr/bin/env python3
# =============================================================================
# resistor_strings.py   Types out the core's R1 and R2 segment strings
# =============================================================================
"""Rewrite the resistor strings of spice/okabias_core.spice.

The strings are regular, so they are typed out here and pasted between the
two marker lines of the core file.  Everything outside the markers is
hand-written.  Run from the project's root; --check only compares.
"""

import argparse
import sys

CORE = "spice/okabias_core.spice"
BEGIN = "* ---- resistor strings typed out by spice/resistor_strings.py, begin\n"
END = "* ---- resistor strings typed out by spice/resistor_strings.py, end\n"

SEGMENT_W = 1.41
SEGMENT_L = 10.9
R1_SEGMENTS = 4
R2_SEGMENTS = 52
R2_UPPER = 26


def _number(value):
    return ("%.3f" % value).rstrip("0").rstrip(".")


def string(name, top, bottom, count, tap_after=None, tap=None):
    nodes = [top] + [f"{name.lower()}_{i}" for i in range(1, count)] + [bottom]
    if tap_after is not None:
        nodes[tap_after] = tap
    lines = []
    for i in range(count):
        lines.append(f"{'X' + name + '_' + str(i + 1):<9s} {nodes[i]:<7s} {nodes[i + 1]:<7s} VSS  "
                     f"sky130_fd_pr__res_high_po W={_number(SEGMENT_W)} L={_number(SEGMENT_L)}")
    return "\n".join(lines)


def centroid_row(r1, upper, lower):
    """One mirrored row: A/B upper and a/b lower parts of R2A/R2B, R for R1, D dummy."""
    counts = {"A": upper // 2, "a": lower // 2, "B": upper // 2, "b": lower // 2}
    half = []
    while any(counts.values()):
        for key in ("AaBb" if len(half) % 8 < 4 else "BbAa"):
            if counts[key]:
                half.append(key)
                counts[key] -= 1
    return " ".join(["D"] + half[::-1] + ["R"] * r1 + half + ["D"])


def block():
    lower = R2_SEGMENTS - R2_UPPER
    ratio = R2_SEGMENTS / R1_SEGMENTS
    k = lower / R2_SEGMENTS
    return (
        BEGIN
        + f"* R1 and R2 are strings of one unit segment (W={_number(SEGMENT_W)} "
        f"L={_number(SEGMENT_L)}, about 2.7 kOhm),\n"
        "* so the heads scale with the bodies.  The segment length sets IREF near\n"
        f"* 9.9 uA at tt, and R2/R1 = {R2_SEGMENTS}/{R1_SEGMENTS} = {_number(ratio)} "
        "gives the least drift over\n"
        f"* temperature.  Each tap sits at k = {lower}/{R2_SEGMENTS} = {_number(k)}.\n"
        "* Common-centroid row for the layout, mirrored about the centre:\n"
        f"*   {centroid_row(R1_SEGMENTS, R2_UPPER, lower)}\n"
        "*   D dummy, R R1, A and B upper R2A and R2B, a and b lower R2A and R2B\n"
        "\n* R1\n"
        + string("R1", "VB", "EB", R1_SEGMENTS)
        + f"\n\n* R2A, tap TAPA after {R2_UPPER} segments\n"
        + string("R2A", "VA", "VSS", R2_SEGMENTS, R2_UPPER, "TAPA")
        + f"\n\n* R2B, tap TAPB after {R2_UPPER} segments\n"
        + string("R2B", "VB", "VSS", R2_SEGMENTS, R2_UPPER, "TAPB")
        + "\n" + END
    )


def rewrite(text):
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise ValueError(f"{CORE}: the two marker lines must appear once each")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    return head + block() + tail


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--check", action="store_true", help="fail if the file differs")
    args = parser.parse_args(argv)
    with open(CORE) as handle:
        text = handle.read()
    new = rewrite(text)
    if args.check:
        if new != text:
            sys.exit(f"{CORE}: resistor strings differ from the script's")
        return
    with open(CORE, "w") as handle:
        handle.write(new)


if __name__ == "__main__":
    main(sys.argv[1:])
