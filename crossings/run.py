import subprocess
import time
from pathlib import Path

from .table import Run, TableError, results


def simulate(item, corner, signoff, jobs, out, root):
    """One signoff sim call of every bench of item at corner. Returns the run,
    the results or None, and why there are none."""
    benches = [bench["name"] for bench in item["config"]["bench"]]
    folder = f"{out}/{item['name']}/{corner}"
    log = f"{folder}.log"
    command = [signoff, "sim", item["path"], *benches, "--corner", corner, "--samples", "0",
               "-j", str(jobs), "--out", folder]
    (Path(root) / folder).parent.mkdir(parents=True, exist_ok=True)
    error = None
    start = time.monotonic()
    try:
        with open(Path(root) / log, "w") as handle:
            status = subprocess.run(command, cwd=root, stdout=handle, stderr=subprocess.STDOUT).returncode
    except OSError as failure:
        status = 127
        error = str(failure)
    run = Run(item["name"], corner, " ".join(command), time.monotonic() - start, status, log)

    found = None
    try:
        table = (Path(root) / folder / "spec" / "table.md").read_text()
        found = results(item["config"], corner, table)
    except (OSError, TableError) as failure:
        error = error or str(failure)
    return run, found, error
