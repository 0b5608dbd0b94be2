"""The README's first command: `make` with no target runs the main job (install, the full-form
flow, the tests, the one list), never the include's rule (build/vars.mk). Asked of make itself on
a clean copy of the tracked tree: its database's default goal, and what `make -n` would run."""
import shutil
import subprocess

from zaslimlna import ROOT


def clean_copy(dst):
    """The tracked tree (and untracked files git does not ignore), with no build folder."""
    files = subprocess.run(["git", "ls-files", "-co", "--exclude-standard"], cwd=ROOT,
                           capture_output=True, text=True, check=True).stdout.splitlines()
    for f in files:
        src = ROOT / f
        if src.is_file():
            (dst / f).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(src, dst / f)
    assert not (dst / "build").exists()
    return dst


def default_goal(tree) -> str:
    """The goal `make` with no target would make, from make's own database."""
    db = subprocess.run(["make", "-pn", "-f", "Makefile", ".DEFAULT_GOAL"], cwd=tree,
                        capture_output=True, text=True).stdout
    goals = [ln.split(":=", 1)[1].strip() for ln in db.splitlines() if ln.startswith(".DEFAULT_GOAL :=")]
    assert goals, "make's database names no default goal"
    return goals[-1]


def judge(tree) -> list[str]:
    """What is wrong with the default goal of `tree`'s Makefile; [] when it runs the main job."""
    wrong = []
    goal = default_goal(tree)
    if goal != "all":
        wrong.append(f"the default goal is {goal!r}, not the main job `all`")
    dry = subprocess.run(["make", "-n"], cwd=tree, capture_output=True, text=True)
    text = dry.stdout + dry.stderr
    if "is up to date" in text:
        wrong.append("`make -n` stops at an up-to-date include")
    for want in ("pip install", "FORM=full", "zaslimlna.unmet --form full"):
        if want not in text:
            wrong.append(f"`make -n` would not run {want!r}")
    return wrong


def test_make_with_no_target_runs_the_main_job(rundir):
    tree = clean_copy(rundir / "tree")
    assert judge(tree) == []


def test_default_goal_left_to_the_include_rule_fails(rundir):
    tree = clean_copy(rundir / "tree")
    mk = tree / "Makefile"
    text = mk.read_text()
    assert ".DEFAULT_GOAL := all\n" in text
    mk.write_text(text.replace(".DEFAULT_GOAL := all\n", ""))
    wrong = judge(tree)
    assert any("build/vars.mk" in w for w in wrong), wrong
