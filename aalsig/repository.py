"""Git state of the project."""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def git(root, *args):
    result = subprocess.run(["git", *args], cwd=root, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"git {' '.join(args)} failed in {root}: {result.stderr.strip()}")
    return result.stdout


def head_commit(root=ROOT):
    return git(root, "rev-parse", "HEAD").strip()


def head_time(root=ROOT):
    return int(git(root, "log", "-1", "--format=%ct").strip())


def changed_files(root=ROOT, ignore=()):
    """Tracked files that differ from HEAD, less those under the ignored paths."""
    changed = []
    for line in git(root, "status", "--porcelain", "--untracked-files=no").splitlines():
        path = line[3:]
        if " -> " in path:
            path = path.split(" -> ", 1)[1]
        path = path.strip('"')
        if any(path == item or path.startswith(item.rstrip("/") + "/") for item in ignore):
            continue
        changed.append(path)
    return changed
