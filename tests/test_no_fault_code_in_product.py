"""The product package holds no planted fault and no parameter that exists only for a test.

The faults live in tests/faults/ and edit copies in a test's run folder. `fault_code` is the check,
run on every module of zaslimlna/ (imported by walking the package with pkgutil). A module fails
it when
  - its name has a word `fault`/`faults` (zaslimlna.faults was the old home of the faults);
  - it defines a name of the old fault API (OLD_FAULT_API: the fault functions and the constants
    only they read);
  - a function or class it defines (methods too, private ones too) has a name with a word of
    FAULT_WORDS (plant_open_gate, inject_fault), or a first docstring line that calls it a
    deliberate or test fault (the first line every fault in tests/faults/ has);
  - a docstring of one says a parameter or the function is there for tests (`for tests`, `for a
    test`, `only for tests`): a test's way into the product;
  - a string constant anywhere in its source is an environment-variable-like name (UPPER_SNAKE)
    with a word FAULT, PLANT or TEST: a switch that would plant a fault.
The same function must fail a planted copy: the product's modules with one of them replaced by a
copy, loaded from a run folder, with one fault added (each criterion above, one case each); the
unplanted copy, loaded the same way, passes.
"""
import ast
import importlib
import importlib.util
import inspect
import pkgutil
import re
import shutil
import sys
from pathlib import Path
from types import ModuleType

import pytest

import zaslimlna

OLD_FAULT_API = frozenset({
    "cut_licon_poly_spacing", "open_feedback_resistor", "break_guard_ring", "quarter_device",
    "CONTACT_OVER_GATE", "RES_HEAD_MOAT", "RING_GAP", "RING_LAYERS",
})
FAULT_WORDS = frozenset({"fault", "faults", "faulty", "plant", "plants", "planted", "sabotage"})
SWITCH_WORDS = frozenset({"FAULT", "FAULTS", "PLANT", "PLANTED", "TEST", "TESTS", "TESTING"})
FAULT_DOC = re.compile(r"\b(deliberate(ly)?|test)[- ]+(\w+[- ]+)?faults?\b"
                       r"|\bdeliberate(ly)?\b.*\b(plant|break|open|short|cut)", re.I)
FOR_TESTS = re.compile(r"\b(for|only in|used by|only by) (a |the )?tests?\b(?!/)", re.I)
ENV_NAME = re.compile(r"^[A-Z][A-Z0-9]*(_[A-Z0-9]+)+$")


def product_modules(package: ModuleType = zaslimlna) -> list[ModuleType]:
    """Every module of the package, imported (an import error fails the walk)."""
    def fail(name):
        raise ImportError(f"cannot import {name}")
    mods = [package]
    for info in pkgutil.walk_packages(package.__path__, package.__name__ + ".", onerror=fail):
        mods.append(importlib.import_module(info.name))
    return mods


def _words(name: str) -> set[str]:
    return {w.lower() for w in re.split(r"_+|(?<=[a-z])(?=[A-Z])", name) if w}


def _own_callables(mod: ModuleType):
    """(qualified name, object) of the functions and classes `mod` defines, with class methods."""
    for name, obj in vars(mod).items():
        if (inspect.isfunction(obj) or inspect.isclass(obj)) and obj.__module__ == mod.__name__:
            yield name, obj
            if inspect.isclass(obj):
                for mname, meth in vars(obj).items():
                    if inspect.isfunction(meth):
                        yield f"{name}.{mname}", meth


def fault_code(modules) -> list[str]:
    """What in `modules` plants a fault or exists only for a test (empty: none); the criterion is
    the module docstring's."""
    found = []
    for mod in modules:
        where = mod.__name__
        if {"fault", "faults"} & {w for part in where.split(".") for w in _words(part)}:
            found.append(f"{where}: a fault module by its name")
        for name in sorted(OLD_FAULT_API & set(vars(mod))):
            if getattr(vars(mod)[name], "__module__", where) == where:  # defined here, not imported
                found.append(f"{where}.{name}: a name of the old fault API")
        for name, obj in _own_callables(mod):
            doc = inspect.getdoc(obj) or ""
            first = doc.splitlines()[0] if doc else ""
            if FAULT_WORDS & _words(name.split(".")[-1]):
                found.append(f"{where}.{name}: a fault by its name")
            if FAULT_DOC.search(first):
                found.append(f"{where}.{name}: a fault by its docstring ({first!r})")
            hit = FOR_TESTS.search(doc)
            if hit:
                found.append(f"{where}.{name}: there for tests ({hit.group(0)!r} in its docstring)")
        source = Path(mod.__file__).read_text() if getattr(mod, "__file__", None) else ""
        for node in ast.walk(ast.parse(source)):
            if (isinstance(node, ast.Constant) and isinstance(node.value, str)
                    and ENV_NAME.match(node.value) and SWITCH_WORDS & set(node.value.split("_"))):
                found.append(f"{where}: switch {node.value!r} (line {node.lineno})")
    return found


def test_product_package_has_no_fault_code():
    mods = product_modules()
    names = {m.__name__ for m in mods}
    assert {"zaslimlna.check", "zaslimlna.layout.lna_fb", "zaslimlna.signoff.lvs",
            "zaslimlna.sizing.lna_fb"} <= names, "the walk missed modules of the package"
    assert fault_code(mods) == []
    # nor a file of another kind (a patch, a Tcl script) named for a fault
    pkg = Path(zaslimlna.__file__).parent
    named = [p for p in pkg.rglob("*") if "__pycache__" not in p.parts
             and ({"fault", "faults"} & _words(p.stem) or p.suffix in (".patch", ".diff"))]
    assert named == [], named


# ---------------------------------------------------------------- a planted copy fails the check
VICTIM = "zaslimlna.signoff.ring_check"   # a module with relative imports: the copy loads as it
PLANTS = {  # id: (code appended to the copy, file name of the copy, word the finding must hold)
    "fault_by_docstring": ('''
def tie_input_low(gds_in, gds_out, cell):
    """Deliberate test fault: shorts IN to VSS in a GDS copy."""
    return {"fault": "tie_input_low"}
''', "ring_check.py", "tie_input_low: a fault by its docstring"),
    "fault_by_name": ('''
def plant_open_gate(gds_in, gds_out, cell):
    """Cut the gate's met4 from its plate."""
    return {}
''', "ring_check.py", "plant_open_gate: a fault by its name"),
    "old_api_name": ('''
RING_GAP = 1.0  # um of guard ring removed
''', "ring_check.py", "RING_GAP: a name of the old fault API"),
    "parameter_for_tests": ('''
def ring_of(gds, cell, tech=None):
    """The ring's layers (`tech`: another tech file, for tests)."""
    return tech
''', "ring_check.py", "ring_of: there for tests"),
    "switch": ('''
import os as _os


def _skip_ring():
    return _os.environ.get("ZL_PLANT_RING_GAP") == "1"
''', "ring_check.py", "switch 'ZL_PLANT_RING_GAP'"),
    "fault_module": ('''
def tie_input_low(gds_in, gds_out, cell):
    """Short IN to VSS in a GDS copy."""
    return {}
''', "faults.py", "a fault module by its name"),
}


def _load_copy(dst: Path, name: str) -> ModuleType:
    """The module at `dst` (a copy in the run folder) loaded as `name`, a sibling of the original:
    its relative imports reach the real package; sys.modules is left as it was."""
    spec = importlib.util.spec_from_file_location(name, dst)
    mod = importlib.util.module_from_spec(spec)
    saved = sys.modules.get(name)
    sys.modules[name] = mod
    try:
        spec.loader.exec_module(mod)
    finally:
        if saved is None:
            sys.modules.pop(name, None)
        else:
            sys.modules[name] = saved
    return mod


def _planted_package(rundir: Path, code: str, filename: str) -> tuple[list[ModuleType], str]:
    real = importlib.import_module(VICTIM)
    dst = rundir / filename
    shutil.copyfile(real.__file__, dst)
    if code:
        dst.write_text(dst.read_text() + "\n" + code)
    name = f"{VICTIM.rsplit('.', 1)[0]}.{Path(filename).stem}_copy"
    copy = _load_copy(dst, name)
    return [m for m in product_modules() if m.__name__ != VICTIM] + [copy], name


def test_unplanted_copy_passes(rundir):
    mods, name = _planted_package(rundir, "", "ring_check.py")
    assert name in {m.__name__ for m in mods} and VICTIM not in {m.__name__ for m in mods}
    assert fault_code(mods) == []


@pytest.mark.parametrize("case", sorted(PLANTS))
def test_planted_copy_fails(rundir, case):
    code, filename, words = PLANTS[case]
    mods, name = _planted_package(rundir, code, filename)
    found = fault_code(mods)
    assert found, f"{case}: the check passed a planted copy"
    assert all(f.startswith(name) for f in found), f"{case}: findings outside the copy: {found}"
    assert any(words in f for f in found), f"{case}: {words!r} not in {found}"
