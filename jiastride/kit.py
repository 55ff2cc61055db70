# ----------------------------------------------------------------------
# kit.py  kit set-up shared by the command benches
# ----------------------------------------------------------------------
"""The kit's ngspice start-up file beside a bench's decks, one thread a run."""

import os
import shutil
import subprocess
import time as clock
from pathlib import Path

from jiastride.measure import read_wrdata

SPICEINIT = Path("ihp-sg13g2") / "libs.tech" / "ngspice" / ".spiceinit"
BACKGROUND_NICE = 19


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
