"""ngspice runs of a command bench, each in a folder of its own, several at once."""

import concurrent.futures
import os
import subprocess

from measure import MeasureError


def ngspice(folder, deck):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck)
    with open(os.path.join(folder, "run.log"), "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise MeasureError(f"ngspice failed in {folder} (exit {done.returncode})")


def run_all(tasks, jobs):
    """Run (folder, deck) tasks, at most jobs at a time; the first failure is raised."""
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        for done in [pool.submit(ngspice, where, deck) for where, deck in tasks]:
            done.result()
