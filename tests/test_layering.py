import ast
from pathlib import Path

import pytest

SOURCE = Path(__file__).resolve().parents[1] / "src"

BASE = ("config", "kitfiles", "kitlib", "units", "measure", "spice", "netlists", "logic", "pending", "devices",
        "marking")

# lowest first; a module may import its own layer and those below it
LAYERS = (
    ("base", ("parload",) + tuple(f"parload.{name}" for name in BASE)),
    ("wire", ("parload.wire",)),
    ("solver", ("parload.solver", "parload.rcline")),
    ("driver", ("parload.driver",)),
    ("char", ("parload.char",)),
    ("limits", ("parload.limits",)),
    ("benches", ("parload.benches",)),
    ("flow", ("parload.flow",)),
    ("cli", ("parload.cli", "parload.__main__")),
)


def layer(name: str) -> int | None:
    """The rank of the layer that holds a dotted name, by its longest prefix; None where no layer names it."""
    found = None
    longest = -1
    for rank, (_, prefixes) in enumerate(LAYERS):
        for prefix in prefixes:
            if (name == prefix or name.startswith(prefix + ".")) and len(prefix) > longest:
                found, longest = rank, len(prefix)
    # the package name alone is a prefix of everything, so it holds only names that no other layer holds
    if found == 0 and longest == len("parload") and name != "parload":
        return None
    return found


def imported(module: str, source: str, package: bool = False) -> list[tuple[int, str]]:
    """Every parload name the source imports, with its line; a name imported from a module is taken as the
    submodule of that name, so that `from parload import rcline` is parload.rcline."""
    tree = ast.parse(source)
    names = []
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            names += [(node.lineno, alias.name) for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                parts = module.split(".") if package else module.split(".")[:-1]
                parts = parts[:len(parts) - node.level + 1]
                base = ".".join(parts + ([node.module] if node.module else []))
            names += [(node.lineno, f"{base}.{alias.name}" if alias.name != "*" else base) for alias in node.names]
        elif (isinstance(node, ast.Call) and isinstance(node.func, (ast.Attribute, ast.Name))
              and getattr(node.func, "attr", getattr(node.func, "id", None)) in ("import_module", "__import__")
              and node.args and isinstance(node.args[0], ast.Constant) and isinstance(node.args[0].value, str)):
            names.append((node.lineno, node.args[0].value))
    return [(line, name) for line, name in names if name == "parload" or name.startswith("parload.")]


def upward_imports(module: str, source: str, package: bool = False) -> list[str]:
    """Each import that reaches above the module's own layer, or that no layer holds."""
    own = layer(module)
    if own is None:
        return [f"{module} is in no layer"]
    try:
        names = imported(module, source, package)
    except SyntaxError as error:
        return [f"{module} does not parse: {error}"]
    problems = []
    for line, name in names:
        rank = layer(name)
        if rank is None:
            problems.append(f"{module} line {line} imports {name}, which is in no layer")
        elif rank > own:
            problems.append(f"{module} line {line} imports {name} ({LAYERS[rank][0]}), above its own layer "
                            f"({LAYERS[own][0]})")
    return problems


def modules() -> list[tuple[str, Path, bool]]:
    found = []
    for path in sorted((SOURCE / "parload").rglob("*.py")):
        parts = list(path.relative_to(SOURCE).with_suffix("").parts)
        package = parts[-1] == "__init__"
        if package:
            parts.pop()
        found.append((".".join(parts), path, package))
    return found


MODULES = modules()


@pytest.mark.parametrize("module, path, package", MODULES, ids=[module for module, _, _ in MODULES])
def test_no_module_imports_above_its_layer(module, path, package):
    assert upward_imports(module, path.read_text(), package) == []


def test_the_scan_sees_the_stages_and_the_benches():
    names = {module for module, _, _ in MODULES}
    assert {"parload.flow", "parload.benches.cellwire", "parload.benches.wire", "parload.benches.playback",
            "parload.driver.build", "parload.rcline"} <= names
    assert not {"parload.cellwire", "parload.wire.playback", "parload.wire.bench"} & names


# the checker on made-up modules

@pytest.mark.parametrize("module, source, reached", [
    ("parload.wire.nokit", "from parload import rcline\n", "parload.rcline"),
    ("parload.wire.nokit", "def late():\n    from parload.driver import build\n", "parload.driver.build"),
    ("parload.solver.nokit", "import parload.driver.stage as stage\n", "parload.driver.stage"),
    ("parload.driver.nokit", "from parload.benches.cellwire import cases\n", "parload.benches.cellwire.cases"),
    ("parload.char.nokit", "from parload.limits import build\n", "parload.limits.build"),
    ("parload.limits.nokit", "from parload import flow\n", "parload.flow"),
    ("parload.benches.nokit", "from parload.flow import run\n", "parload.flow.run"),
    ("parload.flow", "from parload.cli import main\n", "parload.cli.main"),
    ("parload.netlists", "from parload.wire.model import WireModel\n", "parload.wire.model.WireModel"),
    ("parload.wire.nokit", "from ..rcline import line\n", "parload.rcline.line"),
    ("parload.driver", "from ..char import stage\n", "parload.char.stage"),
    ("parload.wire.nokit", "import importlib\nimportlib.import_module('parload.solver')\n", "parload.solver"),
])
def test_an_upward_import_is_caught(module, source, reached):
    problems = upward_imports(module, source, package=module == "parload.driver")
    assert len(problems) == 1
    assert problems[0].startswith(f"{module} line ") and f"imports {reached} " in problems[0]


@pytest.mark.parametrize("module, source", [
    ("parload.wire.nokit", "from parload import config, spice\nfrom parload.wire import model\n"),
    ("parload.rcline", "from parload.wire.model import WireModel\nfrom parload.solver import simulate\n"),
    ("parload.driver.nokit", "from parload import rcline\nfrom parload.driver.stage import prepare\n"),
    ("parload.char.nokit", "from parload.driver import build\nfrom . import stage\n"),
    ("parload.limits.nokit", "from parload.char.build import CharResult\nfrom parload import marking\n"),
    ("parload.benches.nokit", "from parload.limits import build\nfrom parload.benches import wire\n"),
    ("parload.flow", "from parload.benches import cellwire\nfrom parload.limits import build\n"),
    ("parload.cli", "from parload import flow\n"),
    ("parload.kitlib", "from parload.config import ROOT\nfrom parload import units\nimport numpy\n"),
])
def test_an_import_at_or_below_the_layer_passes(module, source):
    assert upward_imports(module, source) == []


def test_a_module_or_an_import_in_no_layer_fails():
    assert upward_imports("parload.nokit", "") == ["parload.nokit is in no layer"]
    problems = upward_imports("parload.wire.nokit", "from parload import nokit\n")
    assert problems == ["parload.wire.nokit line 1 imports parload.nokit, which is in no layer"]


def test_a_garbled_module_fails():
    problems = upward_imports("parload.wire.nokit", "from parload import (\n")
    assert len(problems) == 1 and problems[0].startswith("parload.wire.nokit does not parse")
