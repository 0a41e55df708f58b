# ---------------------------------------------------------------------------
# test_cores.py : free cores from a known /proc/loadavg line
# ---------------------------------------------------------------------------
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import cores  # noqa: E402


def loadavg(tmp_path, text):
    path = tmp_path / "loadavg"
    path.write_text(text)
    return str(path)


def test_free_counts_the_runnable_less_the_reader(tmp_path):
    path = loadavg(tmp_path, "0.50 0.40 0.30 5/300 1234\n")
    assert cores.runnable(path) == 5
    assert cores.free(path, total=8) == 4
    assert cores.free(path, total=2) == 0
    assert cores.may_start(3, path, total=8)


def test_a_full_machine_starts_only_a_first_run(tmp_path):
    path = loadavg(tmp_path, "9.10 8.70 8.00 12/410 99\n")
    assert cores.free(path, total=8) == 0
    assert cores.may_start(0, path, total=8)
    assert not cores.may_start(1, path, total=8)


@pytest.mark.parametrize("text", ["0.50 0.40 0.30\n", "0.50 0.40 0.30 5 1234\n", "0.50 0.40 0.30 x/300 1\n",
                                  "0.50 0.40 0.30 0/300 1\n", ""])
def test_garbled_loadavg_fails(tmp_path, text):
    with pytest.raises(cores.CoresError):
        cores.free(loadavg(tmp_path, text), total=8)


def test_missing_loadavg_fails(tmp_path):
    with pytest.raises(cores.CoresError):
        cores.runnable(str(tmp_path / "none"))


def test_this_machine_reads():
    assert cores.cores() >= 1 and cores.runnable() >= 1
