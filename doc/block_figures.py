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
    "loop": ["band", "trim", "kd_ns_per_v", "eps_trim", "start_delay_ps", "start_error_ps", "eps", "window1_ps",
             "window2_ps", "spe_ps", "power_mw", "vc_end_v", "cm_end_v", "cpu_s_per_ns"],
    "line": ["f_lo_ghz", "f_hi_ghz", "overlap_pct", "kd3_ns_per_v", "i_vc_na", "idd_ma"],
    "comb_and": ["abs_skew_ps", "comb_idd_ma", "outbuf_idd_ma"],
    "pfd": ["overlap_ps", "blind_ps", "skew_ps", "win_lo_ps", "win_hi_ps", "acq_ns", "dc_undefined"],
    "c2c": ["delay_ps", "rise_ps", "fall_ps", "skew_ps"],
    "cp": ["match_pct", "qmatch_worst_pct", "leak_ua", "cm_err_mv", "preset_ns", "idd_ma"],
    "cpcal": ["ical_err_pct", "icp_min_ua", "icp_max_ua", "appr_ratio"],
    "div": ["ratio", "latch_balance_mv"],
    "rxidle": ["div_edges", "ref_ok_v", "mid_ok_dc_v", "ref_ok_drop_ns", "ref_ok_back_ns"],
    "samp": ["offset_ps", "offset_fall_ps"],
    "sampload": ["samp_load_ps", "idd_ma_on", "idd_ma_off"],
    "logic": ["failures"],
    "logic_reset": ["reset_unknown"],
    "ripple": ["period_pp_ps", "period_min_ps", "period_max_ps", "ripple_mv_pp", "dline_err_ps"],
    "refgap": ["gap_timebase_ns", "gap_false", "gap_short_ns", "gap_release_ns", "dc_gap_v", "idd_ma"],
    "biasok": ["ok_after_settle_us", "ok_dc_v", "ok_low_v", "idd_ma"],
    "vcmon": ["vc_hi_set_mv", "vc_lo_set_mv", "vc_hi_hyst_mv", "vc_lo_hyst_mv", "filter_na", "idd_ma"],
    "bias": ["start_us", "i_unit_ua", "unit_drop_err_pct", "vcm_err_mv", "vpre_lo_err_mv", "vpre_hi_err_mv", "idd_ma"],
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
        logs = sorted((runs / bench).glob("*/run.log")) or sorted((runs / bench).glob("*/command.log"))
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
