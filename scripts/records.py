#!/usr/bin/env python3
"""Table of the 64-sample record at each corner: transistors, model and their gap."""

import argparse
import pathlib
import re
import sys

import adcmeasure as m

FIGURES = ("sndr_db", "model_sndr_db", "model_gap_db", "code_error_lsb", "sfdr_db")
GAP_LIMIT_DB = 2.0
LINE = re.compile(r"^([a-z_]+) = ([-+0-9.eE]+)$")


def read_figures(log):
    """The record bench's figures from its command log; a missing one raises."""
    try:
        text = pathlib.Path(log).read_text(errors="replace")
    except OSError as error:
        raise m.MeasureError(f"cannot read {log}: {error.strerror}")
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if match and match.group(1) in FIGURES:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise m.MeasureError(f"{log}: no {', '.join(missing)}")
    return found


def table(runs):
    """Markdown rows for (corner, figures) pairs, and the corners whose gap is over the limit."""
    lines = ["| Corner | Transistors (dB) | Model (dB) | Gap (dB) | SFDR, transistors (dB) | Code error (LSB) |",
             "|---|---|---|---|---|---|"]
    over = []
    for corner, figures in runs:
        lines.append(f"| {corner} | {figures['sndr_db']:.2f} | {figures['model_sndr_db']:.2f} "
                     f"| {figures['model_gap_db']:.2f} | {figures['sfdr_db']:.2f} "
                     f"| {figures['code_error_lsb']:.0f} |")
        if figures["model_gap_db"] > GAP_LIMIT_DB:
            over.append(corner)
    return "\n".join(lines), over


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="CORNER=FOLDER, the folder of a signoff sim run of the record")
    arguments = parser.parse_args()
    runs = []
    for item in arguments.runs:
        corner, _, folder = item.partition("=")
        if not folder:
            raise m.MeasureError(f"expected CORNER=FOLDER, got {item!r}")
        runs.append((corner, read_figures(pathlib.Path(folder) / "spec" / "record" / corner / "command.log")))
    text, over = table(runs)
    print(text)
    if over:
        raise m.MeasureError(f"model gap over {GAP_LIMIT_DB} dB at {', '.join(over)}")


if __name__ == "__main__":
    try:
        main()
    except m.MeasureError as error:
        sys.exit(f"records: {error}")
