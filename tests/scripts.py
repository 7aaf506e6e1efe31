import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def load(path, name=None):
    """A project script as a module, from its path below the project's root."""
    path = ROOT / path
    spec = importlib.util.spec_from_file_location(name or path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
