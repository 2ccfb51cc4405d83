import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


class ProvenanceError(Exception):
    pass


def git(*arguments):
    done = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise ProvenanceError(f"git {' '.join(arguments)} failed: {done.stderr.strip()}")
    return done.stdout


def provenance(paths, what):
    """The sentence that names the commit of a record's runs and any
    uncommitted change under the given paths."""
    commit = git("rev-parse", "--short", "HEAD").strip()
    changed = sorted({line[3:] for line in git("status", "--porcelain", "--", *paths).splitlines()})
    if not changed:
        return f"The runs were made on commit {commit}, with no uncommitted change to {what}."
    return f"The runs were made on commit {commit}, with uncommitted changes to {', '.join(changed)}."
