# ==============================================================================
# test_imports.py : every script imports with the listed packages
# ==============================================================================
import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
SCRIPTS = sorted([*ROOT.glob("tools/*.py"), *ROOT.glob("model/*.py"), *ROOT.glob("flow/*.py")])


def test_scripts_are_found():
    names = {path.name for path in SCRIPTS}
    assert {"plot_datasheet.py", "plot_layout.py", "model_bench.py", "sweep.py", "run_flow.py"} <= names


@pytest.mark.parametrize("path", SCRIPTS, ids=lambda path: f"{path.parent.name}/{path.name}")
def test_script_imports(path):
    spec = importlib.util.spec_from_file_location(f"imported_{path.stem}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
