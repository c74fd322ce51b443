# ==============================================================================
# conftest.py   import paths of the lane scripts and the model
# ==============================================================================

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT))


def pytest_configure(config):
    config.addinivalue_line("markers", "ngspice: runs ngspice (the channel against its own transient)")
