import ast
import os

import pytest

from conftest import ROOT

# the project's packages, and which of them each may import: imports run down from benches/ and checks/
ALLOWED = {
    "sim": {"sim"},
    "sg13g2_primitives": {"sg13g2_primitives"},
    "gmc_filter": {"gmc_filter", "sim", "sg13g2_primitives"},
    "benches": {"benches", "gmc_filter", "sim", "sg13g2_primitives"},
    "checks": {"checks", "gmc_filter", "sim", "sg13g2_primitives"},
}


def sources(root=ROOT):
    """{module: source} of every Python file in the packages, packages named by their __init__.py."""
    found = {}
    for package in ALLOWED:
        for folder, _, files in os.walk(os.path.join(root, package)):
            for file in files:
                if not file.endswith(".py"):
                    continue
                path = os.path.join(folder, file)
                parts = os.path.relpath(path, root)[:-3].split(os.sep)
                if parts[-1] == "__init__":
                    parts.pop()
                with open(path) as handle:
                    found[".".join(parts)] = handle.read()
    return found


def owner(name, known):
    """The module of `known` that an imported name lands in, or None outside the project."""
    while name and name not in known:
        name = name.rpartition(".")[0]
    return name or None


def imports(module, source, known):
    """The project's modules that `module` imports anywhere, at its top or inside a function."""
    try:
        tree = ast.parse(source, filename=module)
    except SyntaxError as error:
        raise AssertionError(f"{module} does not parse: {error}") from None
    is_package = any(other.startswith(module + ".") for other in known)
    package = module if is_package else module.rpartition(".")[0]
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            names = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                anchor = package.split(".")[:len(package.split(".")) - node.level + 1]
                base = ".".join(anchor + ([base] if base else []))
            names = [f"{base}.{alias.name}" for alias in node.names]
        else:
            continue
        for name in names:
            target = owner(name, known)
            if target and target != module:
                found.add(target)
    return found


def circles(graph):
    """Every circle of imports, each once, as the list of its modules from the least name round."""
    found = set()

    def walk(path):
        for target in sorted(graph.get(path[-1], ())):
            if target == path[0]:
                found.add(tuple(path))
            elif target not in path and target > path[0]:
                walk(path + [target])

    for module in sorted(graph):
        walk([module])
    return sorted(found)


def problems(modules):
    """What breaks the rules: an import that runs up or across the packages, and modules that import each other."""
    known = set(modules)
    graph = {}
    found = []
    for module, source in sorted(modules.items()):
        graph[module] = imports(module, source, known)
        package = module.split(".")[0]
        for target in sorted(graph[module]):
            if target.split(".")[0] not in ALLOWED[package]:
                found.append(f"{module} imports {target}, against the direction of the packages")
    for circle in circles(graph):
        found.append("modules import each other: " + " -> ".join(circle + (circle[0],)))
    return found


# the project

def test_every_package_is_read():
    modules = sources()
    assert {name.split(".")[0] for name in modules} == set(ALLOWED)
    assert "gmc_filter.ota" in modules and "sim.ngspice" in modules


def test_imports_run_one_way_without_circles():
    assert problems(sources()) == []


# made-up modules

CLEAN = {
    "sim": "", "sim.corners": "import os\n",
    "gmc_filter": "", "gmc_filter.ota": "from sim.corners import corners\n",
    "gmc_filter.bias": "from gmc_filter import ota\n",
    "benches": "", "benches.bench": "from gmc_filter import bias\nfrom sim import corners\n",
}


def test_clean_modules_pass():
    assert problems(CLEAN) == []


@pytest.mark.parametrize("module, source, upward", [
    ("sim.runner", "from gmc_filter import ota\n", "gmc_filter.ota"),
    ("sim.runner", "def late():\n    import benches.bench\n", "benches.bench"),
    ("gmc_filter.noise", "from benches.bench import run\n", "benches.bench"),
])
def test_upward_import_fails(module, source, upward):
    found = problems(dict(CLEAN, **{module: source}))
    assert found == [f"{module} imports {upward}, against the direction of the packages"]


def test_circle_fails():
    # the second import sits in a function, as the sizing's import of the buffer once did
    found = problems(dict(CLEAN, **{"gmc_filter.ota": "def budget():\n    from gmc_filter import bias\n"}))
    assert found == ["modules import each other: gmc_filter.bias -> gmc_filter.ota -> gmc_filter.bias"]


def test_longer_circle_fails():
    modules = dict(CLEAN, **{"gmc_filter.noise": "from gmc_filter.bias import X\n",
                             "gmc_filter.ota": "from gmc_filter import noise\n"})
    assert problems(modules) == ["modules import each other: "
                                 "gmc_filter.bias -> gmc_filter.ota -> gmc_filter.noise -> gmc_filter.bias"]


def test_relative_import_is_resolved():
    found = problems(dict(CLEAN, **{"sim.runner": "from ..gmc_filter import ota\n"}))
    assert found == ["sim.runner imports gmc_filter.ota, against the direction of the packages"]


def test_module_that_does_not_parse_fails():
    with pytest.raises(AssertionError, match="does not parse"):
        problems(dict(CLEAN, **{"gmc_filter.ota": "def broken(:\n"}))
