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

ROOT = Path(__file__).resolve().parent.parent
RING_WIRE = ROOT / "spice" / "ring_wire.spice"
SPICEINIT = Path("ihp-sg13g2") / "libs.tech" / "ngspice" / ".spiceinit"
BACKGROUND_NICE = 19
STAT = Path("/proc/stat")
IDLE_WINDOW = 10.0          # seconds the machine must have been idle
IDLE_CORES = 1.5            # idle cores that a deck beside the first needs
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


def cpu_times(text):
    """Idle and total jiffies of all cores from the text of /proc/stat."""
    fields = text.split("\n", 1)[0].split()
    if len(fields) < 6 or fields[0] != "cpu":
        raise ValueError("the first line of /proc/stat is not the cpu line")
    values = [int(field) for field in fields[1:9]]
    if min(values) < 0:
        raise ValueError("negative jiffies in /proc/stat")
    return values[3] + values[4], sum(values)


def idle_cores(before, after, cores):
    """Idle cores between two cpu_times readings, the earlier first."""
    idle, total = after[0] - before[0], after[1] - before[1]
    if total <= 0 or not 0 <= idle <= total:
        raise ValueError("the later /proc/stat reading does not follow the earlier")
    return cores * idle / total


class IdleWatch:
    """Tells whether cores stood idle over the last IDLE_WINDOW seconds.

    A reading of /proc/stat that fails is reported once, and the
    machine then counts as busy, so the decks run one at a time.
    """

    def __init__(self):
        self.readings = []
        self.failed = False

    def reading(self):
        try:
            return cpu_times(STAT.read_text())
        except (OSError, ValueError) as problem:
            if not self.failed:
                print(f"decks run one at a time: /proc/stat unread ({problem})", flush=True)
            self.failed = True
            return None

    def idle(self):
        now = self.reading()
        if now is None:
            return False
        self.readings.append((clock.monotonic(), now))
        oldest = self.readings[0]
        if self.readings[-1][0] - oldest[0] < IDLE_WINDOW:
            return False
        while len(self.readings) > 2 and self.readings[-1][0] - self.readings[1][0] >= IDLE_WINDOW:
            self.readings.pop(0)
        try:
            cores = idle_cores(self.readings[0][1], now, os.cpu_count() or 1)
        except ValueError:
            self.readings = []
            return False
        return cores >= IDLE_CORES

    def restart(self):
        """Forget the history, so that the next deck sees the load of this one."""
        self.readings = []


def run_decks(jobs, slots, error=RuntimeError, background=True, when_idle=False):
    """Run (deck, folder) pairs, at most `slots` at a time, in the order given.

    The first slot runs at normal priority and the others in the
    background, so a bench never takes more than one core from the rest
    of the sign-off; with background False every slot runs at normal
    priority. With when_idle a deck beside the first starts only after
    the machine has had IDLE_CORES idle for IDLE_WINDOW seconds. List the
    longest deck first. Returns the wall time of each deck in the order
    of jobs. A deck that fails raises error and stops the others.
    """
    if slots < 1:
        raise error(f"decks need at least one slot, not {slots}")
    seconds = [None] * len(jobs)
    waiting = [(index, Path(deck), Path(work)) for index, (deck, work) in enumerate(jobs)]
    running = {}
    watch = IdleWatch() if when_idle else None
    try:
        while waiting or running:
            for slot in range(slots):
                if waiting and slot not in running:
                    if watch is not None and slot > 0:
                        if not watch.idle():
                            break
                        watch.restart()
                    index, deck, work = waiting.pop(0)
                    running[slot] = (start(deck, work, background=background and slot > 0), index, deck,
                                     work)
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
    folder = Path(folder)
    name = Path(deck).stem
    wall = run_decks([(folder / Path(deck).name, folder)], 1, error)[0]
    wave = read_wrdata(folder / f"{name}_wave.txt")
    if wave["time"][-1] < stop * (1 - 1e-6):
        raise error(f"{folder.name}: the run stopped at {wave['time'][-1] * 1e9:.2f} ns")
    return wave, wall
