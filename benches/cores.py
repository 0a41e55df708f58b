#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# cores.py : free cores, for benches that run decks side by side
# ---------------------------------------------------------------------------
"""How many of this machine's cores no runnable process holds, read from /proc/loadavg.

signoff already keeps one run on each core, so a bench that starts more decks of its own beside it loads the
machine past its cores. Eight copies of one comb deck at once took 16.7 CPU s each and sixteen 23.6 s (this
8-core host), so past the cores every run is slower and the whole takes longer than the same runs in turns.
A bench that runs decks side by side therefore starts one more only while a core is free, and always keeps
one of its own running, as make -l does with the load. The order of the decks and their figures do not depend
on it.
"""
import os

LOADAVG = "/proc/loadavg"


class CoresError(Exception):
    pass


def runnable(path=LOADAVG):
    """Scheduling entities runnable now, the caller among them: the number before the slash in the fourth field."""
    try:
        with open(path) as handle:
            fields = handle.read().split()
    except OSError as error:
        raise CoresError(f"cannot read {path}: {error}")
    try:
        running, total = fields[3].split("/")
        count = int(running)
        int(total)
    except (IndexError, ValueError):
        raise CoresError(f"{path}: no runnable/total count in '{' '.join(fields)}'")
    if count < 1:
        raise CoresError(f"{path}: {count} runnable, though the reader itself runs")
    return count


def cores():
    """Cores this process may run on."""
    return len(os.sched_getaffinity(0))


def free(path=LOADAVG, total=None):
    """Cores that no runnable process but the caller holds (never under zero)."""
    return max(0, (total or cores()) - (runnable(path) - 1))


def may_start(own_running, path=LOADAVG, total=None):
    """True when a bench with own_running decks of its own may start one more: none running, or a core free."""
    return own_running == 0 or free(path, total) > 0
