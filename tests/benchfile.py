# ------------------------------------------------------------------------------------------
# benchfile.py  A bench script loaded as a module for tests
# ------------------------------------------------------------------------------------------
import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))


def load(name: str):
    """benches/NAME.py as a module of its own name, bench_NAME, so that no script shadows a
    package of the same name."""
    spec = importlib.util.spec_from_file_location(f"bench_{name}", ROOT / "benches" / f"{name}.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod
