# ==============================================================================
# __init__.py   bit-by-bit model of the aloft-trio lane
# ==============================================================================

import importlib.util
import sys
from pathlib import Path

SCRIPTS = Path(__file__).resolve().parent.parent / "scripts"


class ModelError(Exception):
    """Parameters, responses or a request that the model can't work from."""


def script(name):
    """One of the lane's own scripts (cphy, measure, lane), loaded once from scripts/."""
    key = f"aloft_{name}"
    if key not in sys.modules:
        if str(SCRIPTS) not in sys.path:
            sys.path.insert(0, str(SCRIPTS))
        spec = importlib.util.spec_from_file_location(key, SCRIPTS / f"{name}.py")
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        sys.modules[key] = module
    return sys.modules[key]
