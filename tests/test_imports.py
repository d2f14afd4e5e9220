# ============================================================================
# test_imports.py  No import circle among the package's modules
# ============================================================================
import ast

from conftest import ROOT

PACKAGE = ROOT / "biarx"


def graph(folder=PACKAGE):
    """Each module of the package and the modules of the package it imports, at any depth of its code."""
    names = {path.stem for path in folder.glob("*.py")} | {path.name for path in folder.iterdir() if path.is_dir()
                                                            and (path / "__init__.py").is_file()}
    found = {}
    for path in folder.glob("*.py"):
        imported = set()
        for node in ast.walk(ast.parse(path.read_text())):
            if isinstance(node, ast.ImportFrom) and node.level == 1:
                if node.module:
                    imported.add(node.module.split(".")[0])
                else:
                    imported.update(alias.name for alias in node.names if alias.name in names)
            elif isinstance(node, ast.ImportFrom) and node.level == 0 and (node.module or "").startswith("biarx."):
                imported.add(node.module.split(".")[1])
        found[path.stem] = imported - {path.stem}
    return found


def circles(found):
    """Every module that can reach itself through the imports."""
    looped = []
    for start in found:
        seen, stack = set(), list(found[start])
        while stack:
            name = stack.pop()
            if name == start:
                looped.append(start)
                break
            if name not in seen:
                seen.add(name)
                stack.extend(found.get(name, ()))
    return sorted(looped)


def test_no_module_imports_itself_through_another():
    found = graph()
    assert {"closed", "proof", "comparison"} <= set(found["comparison"]) | {"comparison"}
    assert circles(found) == []


def test_a_circle_is_found_in_either_direction():
    assert circles({"a": {"b"}, "b": {"a"}, "c": {"a"}}) == ["a", "b"]
    assert circles({"a": {"c"}, "b": {"a"}, "c": {"b"}}) == ["a", "b", "c"]
    assert circles({"a": {"b"}, "b": set()}) == []


def test_a_lazy_import_counts(tmp_path):
    (tmp_path / "one.py").write_text("def f():\n    from . import two\n")
    (tmp_path / "two.py").write_text("from .one import f\n")
    assert circles(graph(tmp_path)) == ["one", "two"]
