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


# Modules whose benches run for minutes, longest first. With --dist loadscope, pytest-xdist hands out
# the modules with the most tests first, which leaves these few long ones to the end of the run, where
# one worker runs them while the others have nothing left. They go first instead, and the short
# modules fill in around them.
LONG_MODULES = ("test_pattern.py", "test_write_array.py", "test_decode_bench.py", "test_size.py",
                "test_read_bench.py", "test_leak.py")


def pytest_configure(config):
    if getattr(config.option, "dist", "no") == "loadscope":
        config.option.loadscopereorder = False


def pytest_collection_modifyitems(items):
    def rank(item):
        name = item.path.name
        return LONG_MODULES.index(name) if name in LONG_MODULES else len(LONG_MODULES)

    items.sort(key=rank)
