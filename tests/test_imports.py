"""Import graph tests"""

import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PACKAGE = "liptrim"
KIT = "liptrim.kit"


def modules(root=ROOT, package=PACKAGE):
    """Every module of the package by its dotted name, a package by its own name."""
    folder = Path(root) / package
    if not folder.is_dir():
        raise FileNotFoundError(f"no package folder {folder}")
    found = {}
    for path in sorted(folder.rglob("*.py")):
        name = ".".join(path.relative_to(root).with_suffix("").parts).removesuffix(".__init__")
        found[name] = path
    return found


def graph(found):
    """The package's own imports of each module, a package's own modules left out of it."""
    edges = {name: set() for name in found}
    for name, path in found.items():
        for node in ast.walk(ast.parse(path.read_text(), str(path))):
            targets = []
            if isinstance(node, ast.ImportFrom) and node.level:
                raise ValueError(f"{path}:{node.lineno} imports relatively, which this graph does not follow")
            if isinstance(node, ast.ImportFrom) and node.module:
                targets = [f"{node.module}.{alias.name}" if f"{node.module}.{alias.name}" in found else node.module
                           for alias in node.names]
            elif isinstance(node, ast.Import):
                targets = [alias.name for alias in node.names]
            edges[name] |= {target for target in targets
                            if target in found and target != name and not name.startswith(target + ".")}
    return edges


def circles(edges):
    """Every set of two or more modules that reach each other, each sorted, in sorted order."""
    reach = {name: set() for name in edges}
    for start in edges:
        seen, todo = set(), list(edges[start])
        while todo:
            name = todo.pop()
            if name not in seen:
                seen.add(name)
                todo += edges.get(name, ())
        reach[start] = seen
    groups = {tuple(sorted({start} | {other for other in reach[start] if start in reach[other]})) for start in edges
              if start in reach[start]}
    return sorted(group for group in groups if len(group) > 1)


def test_package_has_no_import_circle():
    found = circles(graph(modules()))
    print(f"circles: {found}")
    assert found == []


def test_kit_imports_no_block():
    edges = graph(modules())
    upward = sorted((name, target) for name, targets in edges.items() if name.startswith(KIT)
                    for target in targets if not target.startswith(KIT))
    print(f"kit modules importing a block: {upward}")
    assert upward == []


@pytest.mark.parametrize("edges, expected", [
    ({"a": {"b"}, "b": {"a"}, "c": set()}, [("a", "b")]),
    ({"b": {"a"}, "a": {"b"}, "c": {"a"}}, [("a", "b")]),
    ({"a": {"b"}, "b": {"c"}, "c": {"a"}, "d": {"c"}}, [("a", "b", "c")]),
    ({"c": {"b"}, "b": {"a"}, "a": {"c"}}, [("a", "b", "c")]),
    ({"a": {"b"}, "b": {"c"}, "c": set()}, []),
])
def test_circles_found_in_either_order(edges, expected):
    print(f"graph {edges}")
    assert circles(edges) == expected


def test_planted_circle_in_a_package_is_found(tmp_path):
    print("a kit module that imports a block which imports it back")
    (tmp_path / "pkg" / "kit").mkdir(parents=True)
    (tmp_path / "pkg" / "__init__.py").write_text('"""Package"""\n')
    (tmp_path / "pkg" / "kit" / "__init__.py").write_text('"""Kit"""\n')
    (tmp_path / "pkg" / "kit" / "low.py").write_text('"""Low"""\n\nfrom pkg import block\n')
    (tmp_path / "pkg" / "block.py").write_text('"""Block"""\n\nfrom pkg.kit import low\n')
    edges = graph(modules(tmp_path, "pkg"))
    assert edges["pkg.kit.low"] == {"pkg.block"}
    assert circles(edges) == [("pkg.block", "pkg.kit.low")]


def test_missing_or_garbled_package_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="no package folder"):
        modules(tmp_path, "pkg")
    (tmp_path / "pkg").mkdir()
    (tmp_path / "pkg" / "broken.py").write_text("def (\n")
    with pytest.raises(SyntaxError):
        graph(modules(tmp_path, "pkg"))
    (tmp_path / "pkg" / "broken.py").write_text("from . import other\n")
    with pytest.raises(ValueError, match="imports relatively"):
        graph(modules(tmp_path, "pkg"))
