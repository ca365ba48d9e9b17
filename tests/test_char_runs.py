# =============================================================================
# tests/test_char_runs.py  worker folders and failed runs
# =============================================================================

import re
from pathlib import Path

import pytest

from zc.char.decks import Deck
from zc.char.runs import Pool, RunError

CASES = Path(__file__).parent / "cases"
LABELS = re.findall(r"^\.meas\s+\w+\s+(\w+)\s", (CASES / "char_ok.sp").read_text(), re.MULTILINE)


def stand_in(folder, log, status=0):
    # a stand-in for ngspice that prints a stored log and exits
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\n/bin/cat {log}\nexit {status}\n")
    script.chmod(0o755)
    return folder


def deck():
    return Deck("zc_xnxo2_1.typ_1p20V_25C.walk.a_b0.l1.0001", "case",
                labels={label: ("case", label) for label in LABELS})


@pytest.fixture
def path_with(monkeypatch, tmp_path):
    def use(log, status=0):
        tools = tmp_path / "tools"
        tools.mkdir(exist_ok=True)
        monkeypatch.setenv("PATH", str(stand_in(tools, log, status)))
        return tmp_path / "char"
    return use


def test_clean_run_returns_every_label(path_with):
    pool = Pool(path_with(CASES / "char_ok.out"), 1)
    try:
        values = pool.submit(deck()).result()
    finally:
        pool.close()
    assert set(values) == {label.lower() for label in LABELS}
    assert (pool.folder / "worker0" / ".spiceinit").is_file()


def test_failed_measure_names_folder_and_deck(path_with):
    pool = Pool(path_with(CASES / "char_failed_measure.out"), 2)
    try:
        named = r"run folder .*worker\d, deck zc_xnxo2_1\.typ_1p20V_25C\.walk.*Error: measure"
        with pytest.raises(RunError, match=named):
            pool.submit(deck()).result()
    finally:
        pool.close()


def test_crashed_run_fails(path_with):
    pool = Pool(path_with(CASES / "char_ok.out", status=1), 1)
    try:
        with pytest.raises(RunError, match="exited with 1"):
            pool.submit(deck()).result()
    finally:
        pool.close()


def test_stale_worker_folders_are_removed(path_with):
    folder = path_with(CASES / "char_ok.out")
    (folder / "worker5").mkdir(parents=True)
    Pool(folder, 1).close()
    assert sorted(path.name for path in folder.iterdir()) == ["worker0"]


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RunError, match="ngspice"):
        Pool(tmp_path / "char", 1)


def test_missing_kit_fails(path_with, monkeypatch):
    folder = path_with(CASES / "char_ok.out")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RunError, match="PDK_ROOT"):
        Pool(folder, 1)


def test_wrong_kit_root_fails(path_with, monkeypatch, tmp_path):
    folder = path_with(CASES / "char_ok.out")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(RunError, match="spiceinit"):
        Pool(folder, 1)


def test_no_worker_fails(path_with):
    with pytest.raises(RunError, match="0 workers"):
        Pool(path_with(CASES / "char_ok.out"), 0)
