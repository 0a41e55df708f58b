#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# block_figures.py : datasheet table of block figures from a signoff run
# ---------------------------------------------------------------------------
"""Prints a markdown table of the figures that the block benches printed in one signoff run.

Usage: python3 doc/block_figures.py build/signoff/leodll > doc/block_figures.md
"""
import pathlib
import re
import sys

FIGURES = {
    "line": ["f_lo_ghz", "f_hi_ghz", "overlap_pct", "kd_ns_per_v", "i_vctrl_na", "idd_ma"],
    "comb_and": ["skew_125_ps", "skew_167_ps", "duty_pct", "out_vpp_mv", "comb_idd_ma", "outbuf_idd_ma"],
    "pfd": ["overlap_ps", "blind_ps", "skew_ps", "win_lo_ps", "win_hi_ps", "acq_ns", "c2c_delay_ps", "c2c_cin_ff"],
    "cp": ["icp_ua", "icp_min_ua", "icp_max_ua", "ical_ua", "iappr_ua", "match_pct", "qmatch_worst_pct",
           "preset_ns", "idd_ma"],
    "div": ["ratio", "idd_ma"],
    "rxidle": ["div_edges", "ref_ok_v", "ref_ok_drop_ns", "ref_ok_back_ns"],
    "samp": ["offset_ps", "offset_fall_ps"],
}
LINE = re.compile(r"^([a-z_0-9]+) = (\S+)\s*$")


def figures(log):
    found = {}
    for line in log.read_text(errors="replace").split("\n"):
        match = LINE.match(line.strip())
        if match:
            found[match.group(1)] = match.group(2)
    return found


def main(folder):
    runs = pathlib.Path(folder) / "spec"
    if not runs.is_dir():
        sys.exit(f"block_figures: no spec folder in {folder}")
    for bench, names in FIGURES.items():
        logs = sorted((runs / bench).glob("*/run.log"))
        if not logs:
            print(f"Bench {bench}: no run in this signoff run.\n")
            continue
        printed = [figures(log) for log in logs]
        print(f"Bench {bench}, one column a run:\n")
        print("| figure | " + " | ".join(log.parent.name for log in logs) + " |")
        print("|---|" + "---|" * len(logs))
        for name in names:
            print(f"| {name} | " + " | ".join(run.get(name, "none") for run in printed) + " |")
        print()


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    main(sys.argv[1])
