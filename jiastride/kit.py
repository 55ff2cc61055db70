# ----------------------------------------------------------------------
# kit.py  kit set-up shared by the command benches
# ----------------------------------------------------------------------
"""The kit's ngspice start-up file beside a bench's decks, one thread a run."""

import os
import shutil
from pathlib import Path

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
