"""The Makefile fails closed: a step that cannot run stops make with a non-zero exit naming what
failed, never an empty variable or a skipped target.

Each case edits a clean copy of the tracked tree in its run folder (the edits below are deliberate
test bugs, planted only in the copy), runs make there (dry runs, `make -n`, where the step is
made at read time anyway) and holds the exit status and the words that name the failure; the
unedited copy's same command succeeds, as a control. Held:
  - build/vars.mk (zaslimlna.make_vars): a truncated spec/lna.yaml, a recipe that fails;
  - `make install`: pip failing (a stand-in interpreter whose `-m pip` exits 1; no real install);
  - the Monte Carlo plan (zaslimlna.mc plan): its committed report missing or truncated, an
    empty plan for the laid-out cell;
  - a fresh machine (scikit-rf not importable): `make install` reads no build/vars.mk, and `make
    test` runs the install before make_vars needs the packages;
  - a FORM the specification does not name.
"""
import os
import subprocess
import sys

from test_default_goal import clean_copy

REPORT = "reports/lna_fb/signoff.md"
VARS_RECIPE = "\t$(PY) -m zaslimlna.make_vars > $@.tmp && mv $@.tmp $@\n"


def make(tree, *args, env=None):
    """`make args` in `tree`: (exit status, stdout and stderr together)."""
    proc = subprocess.run(["make", *args], cwd=tree, capture_output=True, text=True, env=env,
                          timeout=60)
    return proc.returncode, proc.stdout + proc.stderr


def stand_in_python(path, on_pip: str = "", on_plan: str = ""):
    """Deliberate test bug: a stand-in for make's PY, written to `path`.

    `-m pip` and `-m zaslimlna.mc plan` run the given shell lines (when given), anything else the
    test's Python. It never installs anything."""
    lines = ["#!/bin/sh",
             "# Deliberate test bug: a stand-in interpreter for make's PY "
             "(tests/test_make_fails_closed.py)"]
    if on_pip:
        lines.append(f'if [ "$1 $2" = "-m pip" ]; then {on_pip}; fi')
    if on_plan:
        lines.append(f'if [ "$1 $2 $3" = "-m zaslimlna.mc plan" ]; then {on_plan}; fi')
    lines.append(f'exec {sys.executable} "$@"')
    path.write_text("\n".join(lines) + "\n")
    path.chmod(0o755)
    return path

# ---------------------------------------------------------------- build/vars.mk (make_vars)
def truncate_spec(tree):
    """Deliberate test bug: spec/lna.yaml cut to its first 3000 bytes (rows lost)."""
    p = tree / "spec" / "lna.yaml"
    p.write_bytes(p.read_bytes()[:3000])


def fail_vars_recipe(tree):
    """Deliberate test bug: the build/vars.mk recipe replaced by `false`."""
    mk = tree / "Makefile"
    text = mk.read_text()
    assert VARS_RECIPE in text, "the Makefile's make_vars recipe moved: update VARS_RECIPE"
    mk.write_text(text.replace(VARS_RECIPE, "\tfalse\n"))


def test_make_vars_control_succeeds(rundir):
    tree = clean_copy(rundir / "tree")
    rc, out = make(tree, "-n", "netlist", "CELL=lna_fb")
    assert rc == 0, out
    assert "zaslimlna.netlist lna_fb" in out
    assert "LAID_OUT_lna_fb := yes" in (tree / "build" / "vars.mk").read_text()


def test_truncated_spec_stops_make_naming_the_file(rundir):
    tree = clean_copy(rundir / "tree")
    truncate_spec(tree)
    rc, out = make(tree, "-n", "netlist", "CELL=lna_fb")
    assert rc != 0, out
    assert "spec/lna.yaml: needs `conditions` and `rows`" in out
    assert "build/vars.mk" in out
    assert "zaslimlna.netlist" not in out, "make went on to the netlist without its variables"


def test_failing_make_vars_recipe_stops_make(rundir):
    tree = clean_copy(rundir / "tree")
    fail_vars_recipe(tree)
    rc, out = make(tree, "-n", "netlist", "CELL=lna_fb")
    assert rc != 0, out
    assert "build/vars.mk" in out and "Error 1" in out
    assert "zaslimlna.netlist" not in out


def test_failing_make_vars_stops_make_over_a_stale_vars_file(rundir):
    """An older build/vars.mk is no fallback: its rule failing still stops make."""
    tree = clean_copy(rundir / "tree")
    assert make(tree, "-n", "netlist", "CELL=lna_fb")[0] == 0
    truncate_spec(tree)   # newer than build/vars.mk
    rc, out = make(tree, "-n", "netlist", "CELL=lna_fb")
    assert rc != 0, out
    assert "spec/lna.yaml: needs `conditions` and `rows`" in out


# ---------------------------------------------------------------- make install
def test_install_control_succeeds(rundir):
    tree = clean_copy(rundir / "tree")
    py = stand_in_python(rundir / "py", on_pip="exit 0")
    rc, out = make(tree, "install", f"PY={py}")
    assert rc == 0, out
    assert (tree / "build" / ".installed").is_file()
    assert not (tree / "build" / "vars.mk").exists(), "`make install` read build/vars.mk"


def test_failing_pip_install_stops_make(rundir):
    tree = clean_copy(rundir / "tree")
    py = stand_in_python(rundir / "py", on_pip="echo 'ERROR: no matching distribution' >&2; exit 1")
    rc, out = make(tree, "install", f"PY={py}")
    assert rc != 0, out
    assert "ERROR: no matching distribution" in out
    assert "build/.installed" in out and "Error 1" in out
    assert not (tree / "build" / ".installed").exists(), "a failed install left its stamp"


def test_quiet_failing_pip_install_stops_make(rundir):
    """A pip that fails printing nothing (no output line left to filter) fails too."""
    tree = clean_copy(rundir / "tree")
    py = stand_in_python(rundir / "py", on_pip="exit 1")
    rc, out = make(tree, "install", f"PY={py}")
    assert rc != 0, out
    assert "build/.installed" in out
    assert not (tree / "build" / ".installed").exists()


# ---------------------------------------------------------------- the Monte Carlo plan
def remove_report(tree):
    """Deliberate test bug: the committed full-form report the plan reads, removed."""
    (tree / REPORT).unlink()


def truncate_report(tree):
    """Deliberate test bug: the committed full-form report cut to its first 400 bytes."""
    p = tree / REPORT
    p.write_bytes(p.read_bytes()[:400])


def test_mc_plan_control_succeeds(rundir):
    tree = clean_copy(rundir / "tree")
    rc, out = make(tree, "-n", "mc", "CELL=lna_fb", "FORM=short")
    assert rc == 0, out
    assert "zaslimlna.mc run --cell lna_fb" in out
    assert "--view pre --key tt_mm_27" in out and "--view post --key tt_mm_27" in out


def test_missing_report_stops_mc_naming_the_plan_error(rundir):
    tree = clean_copy(rundir / "tree")
    remove_report(tree)
    rc, out = make(tree, "-n", "mc", "CELL=lna_fb", "FORM=short")
    assert rc != 0, out
    assert f"{REPORT}: the committed full-form report is missing" in out
    assert "the Monte Carlo plan of lna_fb failed" in out
    assert "zaslimlna.mc run" not in out


def test_truncated_report_stops_mc(rundir):
    tree = clean_copy(rundir / "tree")
    truncate_report(tree)
    rc, out = make(tree, "-n", "mc", "CELL=lna_fb", "FORM=short")
    assert rc != 0, out
    assert REPORT in out
    assert "the Monte Carlo plan of lna_fb failed" in out
    assert "zaslimlna.mc run" not in out


def test_empty_mc_plan_stops_make(rundir):
    tree = clean_copy(rundir / "tree")
    py = stand_in_python(rundir / "py", on_plan="exit 0")
    rc, out = make(tree, "-n", "mc", "CELL=lna_fb", "FORM=short", f"PY={py}")
    assert rc != 0, out
    assert "the Monte Carlo plan of lna_fb is empty" in out


def test_rival_without_layout_has_no_plan(rundir):
    """A cell without a layout runs no Monte Carlo (zaslimlna.mc.plan): no plan is asked for."""
    tree = clean_copy(rundir / "tree")
    py = stand_in_python(rundir / "py", on_plan="echo 'plan asked for' >&2; exit 1")
    rc, out = make(tree, "-n", "mc", "CELL=lna_cs", "FORM=short", f"PY={py}")
    assert rc == 0, out
    assert "plan asked for" not in out


# ---------------------------------------------------------------- a fresh machine
def hide_skrf(rundir) -> dict:
    """Deliberate test bug: scikit-rf not importable (a fresh machine before `make install`)."""
    stub = rundir / "fresh"
    stub.mkdir()
    (stub / "skrf.py").write_text('"""Deliberate test bug: scikit-rf missing, as on a fresh '
                                  'machine."""\nraise ModuleNotFoundError("No module named '
                                  "'skrf'\")\n")
    env = dict(os.environ)
    env["PYTHONPATH"] = str(stub)
    return env


def test_fresh_machine_install_reads_no_vars(rundir):
    tree = clean_copy(rundir / "tree")
    env = hide_skrf(rundir)
    # the copy's make_vars does fail there: the stub takes effect
    rc, out = make(tree, "-n", "netlist", env=env)
    assert rc != 0 and "No module named 'skrf'" in out, out
    for goal in ("install", "clean", "release"):
        rc, out = make(tree, "-n", goal, env=env)
        assert rc == 0, (goal, out)
        assert "No module named" not in out, (goal, out)
        assert not (tree / "build" / "vars.mk").exists(), f"`make {goal}` read build/vars.mk"
    assert "pip install" in make(tree, "-n", "install", env=env)[1]


def test_fresh_machine_test_installs_before_make_vars(rundir):
    """`make test` (CI, the README) on a fresh machine: the install comes first. In a dry run
    nothing is installed, so the sub-make's make_vars fails after it, in the sub-make."""
    tree = clean_copy(rundir / "tree")
    env = hide_skrf(rundir)
    for goal in ("test", "all"):
        rc, out = make(tree, "-n", goal, env=env)
        assert "pip install" in out, (goal, out)
        assert out.index("pip install") < out.index("No module named 'skrf'"), (goal, out)
        assert rc != 0, (goal, out)   # the sub-make fails closed


# ---------------------------------------------------------------- FORM
def test_unknown_form_stops_make(rundir):
    """A FORM the specification does not name would leave the form's lists empty: `make devices`
    would do nothing and pass."""
    tree = clean_copy(rundir / "tree")
    rc, out = make(tree, "-n", "devices", "FORM=short")
    assert rc == 0, out
    assert "zaslimlna.device_table" in out
    rc, out = make(tree, "-n", "devices", "FORM=shrot")
    assert rc != 0, out
    assert "FORM=shrot is not a form of spec/lna.yaml" in out
