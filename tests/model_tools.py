"""Model tools loaded for the tests"""

import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


sys.path.insert(0, str(ROOT / "tools"))
stream = load("stream", ROOT / "tools" / "stream.py")
model_params = load("model_params", ROOT / "tools" / "model_params.py")
sndr = load("sndr", ROOT / "tools" / "sndr.py")
gm_cross = load("gm_cross", ROOT / "tools" / "gm_cross.py")
