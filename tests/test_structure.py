"""Import direction between the model, the benches and the exploring benches."""

import ast
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def imported(path):
    names = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            names.update(alias.name.split(".")[0] for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and node.module:
            names.add(node.module.split(".")[0])
    return names


def test_model_imports_no_bench():
    for path in sorted((ROOT / "model").rglob("*.py")):
        print(f"imports of {path.relative_to(ROOT)}")
        assert not imported(path) & {"benches", "explore"}, path


def test_benches_import_no_exploring_bench():
    for path in sorted((ROOT / "benches").glob("*.py")):
        print(f"imports of {path.relative_to(ROOT)}")
        assert "explore" not in imported(path), path
