#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model_lock_plot.py : model lock transient from reset, PNG
# ---------------------------------------------------------------------------
"""Plot vc and the sequencer state of the model's lock from reset (tb/tb_model.sv with +trace=1)."""
import argparse
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

STATES = {0: "reset", 2: "search", 3: "check V_min", 4: "check V_max", 5: "trim preset", 6: "approach",
          7: "trim represet", 8: "approach back", 9: "cal start", 10: "cal count", 11: "acquire preset",
          12: "acquire", 13: "locked", 14: "reference wait"}


def read_trace(path):
    rows = []
    for line in open(path):
        fields = line.split()
        if fields and fields[0] == "trace" and len(fields) == 8:
            rows.append([float(value) for value in fields[1:]])
    if not rows:
        raise ValueError(f"{path}: no trace lines")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("trace")
    parser.add_argument("png")
    parser.add_argument("--title", required=True)
    arguments = parser.parse_args(argv)
    try:
        rows = read_trace(arguments.trace)
    except (OSError, ValueError) as problem:
        print(f"model_lock_plot: {problem}", file=sys.stderr)
        return 1
    time = [row[0] for row in rows]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.2), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 1]})
    top.plot(time, [row[1] for row in rows], lw=1.2)
    top.set_ylabel("vc (V)")
    top.grid(alpha=0.3)
    locked = next((row[0] for row in rows if row[5] > 0), None)
    if locked is not None:
        for axis in (top, bottom):
            axis.axvline(locked, color="tab:green", lw=0.8)
        top.annotate(f"lock {locked:.2f} us", (locked, top.get_ylim()[0]), xytext=(-70, 8),
                     textcoords="offset points", color="tab:green")
    bottom.step(time, [row[2] for row in rows], where="post", lw=1)
    used = sorted({int(row[2]) for row in rows})
    bottom.set_yticks(used)
    bottom.set_yticklabels([STATES.get(code, str(code)) for code in used], fontsize=6)
    bottom.set_xlabel("time from reset release (us)")
    top.set_title(arguments.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.png, dpi=110)
    return 0


if __name__ == "__main__":
    sys.exit(main())
