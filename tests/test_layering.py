import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def imported(text, package):
    """Every module named by an import statement of a module of package, at any depth, relative ones resolved."""
    found = []
    for node in ast.walk(ast.parse(text)):
        if isinstance(node, ast.Import):
            found += [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                parts = package.split(".")
                base = ".".join(parts[:len(parts) - node.level + 1])
                module = f"{base}.{node.module}" if node.module else base
            else:
                module = node.module
            found.append(module)
            found += [f"{module}.{alias.name}" for alias in node.names]
    return found


def reaching(folder, forbidden):
    """(file, module) for every import under folder of a module in one of the forbidden packages."""
    hits = []
    for path in sorted((ROOT / folder).rglob("*.py")):
        package = ".".join(path.relative_to(ROOT).parent.parts)
        for module in imported(path.read_text(), package):
            if any(module == name or module.startswith(name + ".") for name in forbidden):
                hits.append((path.relative_to(ROOT).as_posix(), module))
    return hits


def test_bias_imports_nothing_from_isf():
    assert reaching("kahtune/bias", ("kahtune.isf",)) == []


def test_sim_imports_neither_bias_nor_isf():
    assert reaching("kahtune/sim", ("kahtune.isf", "kahtune.bias")) == []


@pytest.mark.parametrize("text", [
    "from kahtune.isf import Term\n",
    "import kahtune.isf.bench\n",
    "def pushing():\n    from kahtune.isf import bench\n",
    "from kahtune import isf\n",
    "from .. import isf\n",
    "from ..isf.noise import sources\n",
])
def test_every_form_of_import_is_seen(text):
    assert any(module.startswith("kahtune.isf") for module in imported(text, "kahtune.bias"))


def test_walker_reads_the_files_it_is_given():
    assert reaching("kahtune/isf", ("kahtune.bias",))
    with pytest.raises(SyntaxError):
        imported("from kahtune.isf import (\n", "kahtune.bias")
