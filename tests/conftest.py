import importlib.util
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from merbit import run  # noqa: E402

# pytest-xdist starts one worker a core, so a worker's Runner takes only its share of the cores.
WORKERS = int(os.environ.get("PYTEST_XDIST_WORKER_COUNT", "1"))
if WORKERS > 1:
    _cores = run.usable_cores()
    run.usable_cores = lambda: max(1, _cores // WORKERS)


@pytest.fixture(scope="session")
def make_cells():
    spec = importlib.util.spec_from_file_location("make_cells", ROOT / "cells" / "make_cells.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
