# ----------------------------------------------------------------------
# kit.py  kit set-up shared by the command benches
# ----------------------------------------------------------------------
"""The kit's ngspice start-up file beside a bench's decks, one thread a run."""

import os
import re
import shutil
import subprocess
import time as clock
from pathlib import Path

from jiastride.measure import read_wrdata

SPICEINIT = Path("ihp-sg13g2") / "libs.tech" / "ngspice" / ".spiceinit"
BACKGROUND_NICE = 19
COMPLAINTS = ("Error", "error:", "Timestep too small", "aborted")
LINE_ERROR = re.compile(r"(?im)^\s*error")


def kit_spiceinit(work, threads=1):
    """Copy the kit's .spiceinit into work and pin ngspice to `threads`.

    Raises FileNotFoundError when PDK_ROOT is unset or holds no such file.
    """
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FileNotFoundError("PDK_ROOT is not set")
    kit = Path(root) / SPICEINIT
    if not kit.is_file():
        raise FileNotFoundError(f"PDK_ROOT holds no {SPICEINIT}")
    init = Path(work) / ".spiceinit"
    shutil.copyfile(kit, init)
    with open(init, "a") as handle:
        handle.write(f"\nset num_threads={threads}\n")
    return init


def fill_template(template, fields, error):
    """Text of a deck template with every @key@ filled; error when one is left."""
    text = Path(template).read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", value)
    if "@" in text:
        raise error(f"{Path(template).name} has a field that the bench does not fill")
    return text


def ngspice_command(deck, background=False):
    """Batch command line of one ngspice run.

    A bench that runs several decks at once starts all but its first in
    the background, at the lowest priority, so that they take only cores
    that no other run of the sign-off wants and never slow its longest
    bench.
    """
    command = ["ngspice", "-b", str(deck)]
    if background:
        return ["nice", "-n", str(BACKGROUND_NICE)] + command
    return command


# ----------------------------------------------------------------------
# Decks side by side
# ----------------------------------------------------------------------

def start(deck, work, background=False):
    log = open(work / (deck.stem + ".log"), "w")
    process = subprocess.Popen(ngspice_command(deck.name, background), cwd=work, stdout=log,
                               stderr=subprocess.STDOUT,
                               env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    return process, log, clock.monotonic()


def finish(job, deck, work, error):
    process, log, begin = job
    code = process.wait()
    log.close()
    seconds = clock.monotonic() - begin
    print(f"{deck.name}: ngspice {seconds:.0f} s", flush=True)
    if code != 0:
        raise error(f"ngspice exited {code} on {deck.name}")
    text = (work / (deck.stem + ".log")).read_text(errors="replace")
    for word in COMPLAINTS:
        if word in text:
            raise error(f"ngspice reported '{word}' on {deck.name} (see {deck.stem}.log)")
    if LINE_ERROR.search(text):
        raise error(f"ngspice reported an error on {deck.name} (see {deck.stem}.log)")
    return seconds


def run_decks(jobs, slots, error=RuntimeError):
    """Run (deck, folder) pairs, at most `slots` at a time, in the order given.

    The first slot runs at normal priority and the others in the
    background, so a bench never takes more than one core from the rest
    of the sign-off. List the longest deck first. Returns the wall time
    of each deck in the order of jobs. A deck that fails raises error
    and stops the others.
    """
    if slots < 1:
        raise error(f"decks need at least one slot, not {slots}")
    seconds = [None] * len(jobs)
    waiting = [(index, Path(deck), Path(work)) for index, (deck, work) in enumerate(jobs)]
    running = {}
    try:
        while waiting or running:
            for slot in range(slots):
                if waiting and slot not in running:
                    index, deck, work = waiting.pop(0)
                    running[slot] = (start(deck, work, background=slot > 0), index, deck, work)
            for slot, (job, index, deck, work) in list(running.items()):
                if job[0].poll() is not None:
                    del running[slot]
                    seconds[index] = finish(job, deck, work, error)
                    break
            else:
                clock.sleep(1)
    finally:
        for (process, log, _), _, _, _ in running.values():
            process.kill()
            process.wait()
            log.close()
    return seconds


def run_deck(folder, deck, error, stop):
    """Run one ngspice deck in its folder and read the wave it wrote.

    The wave is DECK_wave.txt beside the deck. Returns the wave and the
    wall time. Any exit code, ngspice complaint or early stop raises error.
    """
    name = Path(deck).stem
    begin = clock.monotonic()
    with open(folder / f"{name}.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT,
                              env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")).returncode
    wall = clock.monotonic() - begin
    text = (folder / f"{name}.log").read_text(errors="replace")
    if code != 0:
        raise error(f"{folder.name}: ngspice exited {code} (see {name}.log)")
    for word in ("Timestep too small", "aborted", "Error:", "no such vector"):
        if word in text:
            raise error(f"{folder.name}: ngspice reported '{word}' (see {name}.log)")
    wave = read_wrdata(folder / f"{name}_wave.txt")
    if wave["time"][-1] < stop * (1 - 1e-6):
        raise error(f"{folder.name}: the run stopped at {wave['time'][-1] * 1e9:.2f} ns")
    return wave, wall
