# ----------------------------------------------------------------------
# conftest.py  shared loading of the layout scripts
# ----------------------------------------------------------------------
import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

LAYOUT = Path(__file__).resolve().parents[1] / "layout"


def layout_script(name):
    """A script of layout/ as a module, with the Python that runs it as
    .python. The klayout module is taken from PYTHON_EXE when this Python
    lacks it, and the tests fail when neither has it."""
    python = sys.executable
    try:
        import klayout.db  # noqa: F401
    except ImportError:
        python = os.environ.get("PYTHON_EXE", "python3")
        where = subprocess.run([python, "-c", "import klayout, os; print(os.path.dirname(os.path.dirname(klayout.__file__)))"],
                               capture_output=True, text=True)
        if where.returncode:
            pytest.fail(f"no klayout module in {sys.executable} or {python}", pytrace=False)
        sys.path.append(where.stdout.strip())
    spec = importlib.util.spec_from_file_location(name, LAYOUT / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    module.python = python
    return module
