"""Every committed report is made from data committed beside it.

    python -m zaslimlna.report_data OUT [OUT ...] -- MODULE ARG ...

runs the report writer MODULE (its command line, in this process) after writing build/commit.json
(the commit the report is made at, and the tracked sources modified since, which the writers
print). When the first OUT lies under reports/, every file under build/ that the writer opened is
copied into reports/<dir>/data/<stem>/ (the same relative paths), with made.json naming the
command, the outputs and those files. tests/test_report_data.py renders each committed report
again from that data alone, in a copy of the tracked tree, and fails if one byte differs: a report
edited outside its writer, or made from data that is not committed, fails.
"""
import json
import os
import runpy
import shutil
import subprocess
import sys
from pathlib import Path

from . import BUILD, ROOT
from .errors import FlowError

REPORTS = ROOT / "reports"
COMMIT_JSON = BUILD / "commit.json"
# written by the flow, not sources: a modified copy of these does not make the stamp "modified"
NOT_SOURCES = ("reports/", "params/devices/")


def git(*args: str) -> str:
    try:
        p = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise FlowError("git is missing: a report must name the commit it is made at") from None
    if p.returncode != 0:
        raise FlowError(f"`git {' '.join(args)}` failed in {ROOT}: {p.stderr.strip()}")
    return p.stdout


def commit_stamp() -> dict:
    """The commit HEAD names and the tracked sources that differ from it."""
    sha = git("rev-parse", "--short=12", "HEAD").strip()
    changed = [ln[3:] for ln in git("status", "--porcelain", "--untracked-files=no").splitlines()]
    return {"commit": sha, "modified": sorted(f for f in changed if not f.startswith(NOT_SOURCES))}


def made_at(build: Path = BUILD) -> str:
    """`commit <sha>` (and the modified sources, if any) from build/commit.json, for a report's
    'Made by' line; a missing or garbled stamp is a FlowError."""
    path = Path(build) / "commit.json"
    try:
        d = json.loads(path.read_text())
        sha, mod = d["commit"], d["modified"]
    except (OSError, ValueError, KeyError, TypeError) as exc:
        raise FlowError(f"{path}: the commit stamp is missing or garbled ({exc}); "
                        "make the report through `python -m zaslimlna.report_data`") from None
    if not isinstance(sha, str) or not sha or not isinstance(mod, list):
        raise FlowError(f"{path}: the commit stamp is garbled ({d!r})")
    return f"commit {sha}" + (f" with modified sources ({', '.join(mod)})" if mod else "")


def data_dir(out: Path) -> Path | None:
    """reports/<dir>/data/<stem>/ for a report under reports/, else None (a build product)."""
    out = Path(out).resolve()
    try:
        rel = out.relative_to(REPORTS)
    except ValueError:
        return None
    return REPORTS / rel.parent / "data" / out.stem


def run_recording(module: str, args: list[str]) -> list[Path]:
    """Run `python -m module args` here; the files under build/ it opened to read, in order."""
    seen: dict[Path, None] = {}
    build = BUILD.resolve()

    def hook(event, eargs):
        if event != "open" or not eargs or not isinstance(eargs[0], (str, bytes, os.PathLike)):
            return
        mode = eargs[1] if len(eargs) > 1 and isinstance(eargs[1], str) else "r"
        if any(c in mode for c in "wax+"):
            return
        p = Path(os.fsdecode(eargs[0]))
        p = (p if p.is_absolute() else Path.cwd() / p).resolve()
        if p.is_relative_to(build) and p.is_file():
            seen.setdefault(p)

    sys.addaudithook(hook)
    argv = sys.argv
    sys.argv = [module, *args]
    try:
        runpy.run_module(module, run_name="__main__", alter_sys=True)
    except SystemExit as exc:
        if exc.code not in (0, None):
            raise
    finally:
        sys.argv = argv
    return list(seen)


def snapshot(dest: Path, command: list[str], outputs: list[Path], files: list[Path]) -> None:
    """Replace dest with copies of files (relative to build/) and made.json."""
    if dest.exists():
        shutil.rmtree(dest)
    dest.mkdir(parents=True)
    rel = sorted(str(f.relative_to(BUILD.resolve())) for f in files)
    for r in rel:
        (dest / r).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(BUILD / r, dest / r)
    made = {"command": command,
            "outputs": [str(Path(o).resolve().relative_to(ROOT)) for o in outputs],
            "files": rel}
    (dest / "made.json").write_text(json.dumps(made, indent=1) + "\n")


def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    if "--" not in argv or argv.index("--") == 0 or argv.index("--") == len(argv) - 1:
        print("usage: python -m zaslimlna.report_data OUT [OUT ...] -- MODULE ARG ...", file=sys.stderr)
        return 2
    i = argv.index("--")
    outputs, (module, *args) = [Path(o) for o in argv[:i]], argv[i + 1:]
    try:
        BUILD.mkdir(parents=True, exist_ok=True)
        COMMIT_JSON.write_text(json.dumps(commit_stamp(), indent=1) + "\n")
        files = run_recording(module, args)
        missing = [o for o in outputs if not o.is_file()]
        if missing:
            raise FlowError(f"`python -m {module} {' '.join(args)}` made no {missing[0]}")
        dest = data_dir(outputs[0])
        if dest is not None:
            snapshot(dest, [module, *args], outputs, files)
    except FlowError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
