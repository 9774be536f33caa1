import ast
import pathlib

import pytest

PACKAGE = pathlib.Path(__file__).resolve().parent.parent / "lieedgetx"


def module_name(path, package):
    parts = path.relative_to(package.parent).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def imports(path, package):
    """Modules of the package that a file imports, at its top or inside a function."""
    own = module_name(path, package)
    base = own if path.name == "__init__.py" else own.rpartition(".")[0]
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            found |= {alias.name for alias in node.names if alias.name.split(".")[0] == "lieedgetx"}
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                parent = base.rsplit(".", node.level - 1)[0] if node.level > 1 else base
                target = f"{parent}.{node.module}" if node.module else parent
            elif node.module and node.module.split(".")[0] == "lieedgetx":
                target = node.module
            else:
                continue
            found.add(target)
            # "from . import lane" names a module, "from .spice import ROOT" a name in one
            found |= {f"{target}.{alias.name}" for alias in node.names}
    return found


def graph(package):
    names = {module_name(path, package): path for path in package.rglob("*.py")}
    return {name: sorted(target for target in imports(path, package) if target in names and target != name)
            for name, path in names.items()}


def cycle(edges):
    """One import cycle as a list of modules, or None."""
    state = {}

    def visit(name, trail):
        state[name] = "open"
        for target in edges[name]:
            if state.get(target) == "open":
                return trail[trail.index(target):] + [target]
            if target not in state:
                found = visit(target, trail + [target])
                if found:
                    return found
        state[name] = "done"
        return None

    for name in sorted(edges):
        if name not in state:
            found = visit(name, [name])
            if found:
                return found
    return None


def test_no_module_of_the_package_imports_in_a_circle():
    edges = graph(PACKAGE)
    assert "lieedgetx.transmitter" in edges["lieedgetx.lane"]
    assert "lieedgetx.transmitter" in edges["lieedgetx.duty"]
    assert cycle(edges) is None, " -> ".join(cycle(edges))


@pytest.mark.parametrize("sources, expected", [
    ({"a": "from . import b\n", "b": "def f():\n    from .a import x\n"}, ["lieedgetx.a", "lieedgetx.b", "lieedgetx.a"]),
    ({"a": "from .b import x\n", "b": "import lieedgetx.c\n", "c": "from . import a\n"},
     ["lieedgetx.a", "lieedgetx.b", "lieedgetx.c", "lieedgetx.a"]),
    ({"a": "from . import b\n", "b": "from .c import x\n", "c": "import numpy\n"}, None),
])
def test_the_walk_finds_a_cycle_through_a_function_level_import(tmp_path, sources, expected):
    folder = tmp_path / "lieedgetx"
    folder.mkdir()
    (folder / "__init__.py").write_text("")
    for name, text in sources.items():
        (folder / f"{name}.py").write_text(text)
    assert cycle(graph(folder)) == expected
