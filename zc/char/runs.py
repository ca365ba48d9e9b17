# =============================================================================
# zc/char/runs.py  ngspice runs, one folder a worker
# =============================================================================

import os
import queue
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .corners import KIT
from .logs import CHARACTERISER_LABEL, LogError, parse_log


class RunError(Exception):
    pass


def kit_spiceinit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RunError("PDK_ROOT is not set")
    path = Path(root, KIT, "libs.tech", "ngspice", ".spiceinit")
    if not path.is_file():
        raise RunError(f"the kit's .spiceinit is missing: {path}")
    return path


class Pool:
    def __init__(self, folder, workers, label=CHARACTERISER_LABEL):
        if workers < 1:
            raise RunError(f"{workers} workers cannot run anything")
        if shutil.which("ngspice") is None:
            raise RunError("ngspice is not on PATH")
        spiceinit = kit_spiceinit()

        self.folder = Path(folder)
        self.folders = queue.Queue()
        for stale in self.folder.glob("worker*"):
            shutil.rmtree(stale)
        for index in range(workers):
            worker = self.folder / f"worker{index}"
            worker.mkdir(parents=True)
            shutil.copy(spiceinit, worker / ".spiceinit")
            self.folders.put(worker)

        self.label = label
        self.environment = dict(os.environ, PDK=KIT)
        self.executor = ThreadPoolExecutor(max_workers=workers)

    def submit(self, deck):
        return self.executor.submit(self._run, deck)

    def _run(self, deck):
        worker = self.folders.get()
        try:
            path = worker / f"{deck.name}.sp"
            path.write_text(deck.text())
            where = f"run folder {worker}, deck {path.name}"
            deck.where = where
            # No time-out: a run is bounded by its step count, never by the clock.
            started = time.monotonic()
            done = subprocess.run(["ngspice", "-b", path.name], cwd=worker, env=self.environment,
                                  capture_output=True, text=True)
            deck.seconds = time.monotonic() - started
            log = done.stdout + done.stderr
            (worker / f"{deck.name}.log").write_text(log)
            if done.returncode != 0:
                raise RunError(f"{where}: ngspice exited with {done.returncode}")
            try:
                values = parse_log(log, deck.labels, where, label=self.label)
            except LogError as error:
                raise RunError(str(error)) from None
            return {label: (deck.labels[label], value) for label, value in values.items()}
        finally:
            self.folders.put(worker)

    def close(self):
        self.executor.shutdown(wait=True, cancel_futures=True)
