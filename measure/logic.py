import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# name: (bench source, top module, model included, figures). Each figure is
# (the name of its checks, its own name, the start of the line that each of
# its misses prints), in the order of the summary line.
BENCHES = {
    "bench": ("tb/hv_seq_bench.sv", "hv_seq_bench", True, (("checks", "failures", "FAIL "),)),
    "reset": ("tb/hv_seq_reset.sv", "hv_seq_reset", False,
              (("checks", "unknown_outputs", "UNKNOWN "), ("value_checks", "wrong_values", "WRONG "))),
}
TIME_LIMIT_S = 600


class LogicError(Exception):
    pass


def sources(bench, root=ROOT):
    source, _, with_model, _ = BENCHES[bench]
    files = [root / "rtl" / "hv_seq.sv"]
    if with_model:
        model = sorted((root / "model").glob("*.sv"))
        if not model:
            raise LogicError(f"no model files in {root / 'model'}")
        files += model
    files.append(root / source)
    for path in files:
        if not path.is_file():
            raise LogicError(f"no file {path}")
    return files


def parse_summary(text, bench):
    # The one summary line, checked against the miss lines above it. Returns
    # {figure: (checks, misses)}.
    figures = BENCHES[bench][3]
    lines = [line for line in text.splitlines() if line.startswith("SUMMARY")]
    if not lines:
        raise LogicError("the simulation printed no summary line")
    if len(lines) > 1:
        raise LogicError(f"the simulation printed {len(lines)} summary lines")
    pattern = f"SUMMARY {bench}" + "".join(rf" {checks} (\d+) {figure} (\d+)" for checks, figure, _ in figures)
    match = re.fullmatch(pattern, lines[0].strip())
    if match is None:
        raise LogicError(f"unreadable summary line: {lines[0]!r}")
    result = {}
    for index, (checks_name, figure, prefix) in enumerate(figures):
        checks, misses = int(match[2 * index + 1]), int(match[2 * index + 2])
        if checks == 0:
            raise LogicError(f"the simulation ran no {checks_name.replace('_', ' ')}")
        if misses > checks:
            raise LogicError(f"{misses} {figure} out of {checks} {checks_name.replace('_', ' ')}")
        listed = sum(1 for line in text.splitlines() if line.startswith(prefix))
        if listed != misses:
            raise LogicError(f"the summary counts {misses} {figure} but the log lists {listed}")
        result[figure] = (checks, misses)
    return result


def simulate(bench, folder, root=ROOT):
    # Compiles and runs the bench in the folder, writes its log and returns
    # {figure: (checks, misses)}.
    _, top, _, _ = BENCHES[bench]
    files = sources(bench, root)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"seq_{bench}.vvp"
    log = folder / f"seq_{bench}.log"
    compile_command = ["iverilog", "-g2012", "-s", top, "-o", str(image)] + [str(path) for path in files]
    try:
        compiled = subprocess.run(compile_command, capture_output=True, text=True, timeout=TIME_LIMIT_S)
    except FileNotFoundError:
        raise LogicError("iverilog is not on PATH")
    except subprocess.TimeoutExpired:
        raise LogicError(f"iverilog ran longer than {TIME_LIMIT_S} s")
    log.write_text(" ".join(compile_command) + "\n" + compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        raise LogicError(f"iverilog failed, see {log}")
    try:
        run = subprocess.run(["vvp", "-n", image.name], cwd=folder, capture_output=True, text=True,
                             timeout=TIME_LIMIT_S)
    except FileNotFoundError:
        raise LogicError("vvp is not on PATH")
    except subprocess.TimeoutExpired:
        raise LogicError(f"vvp ran longer than {TIME_LIMIT_S} s")
    with log.open("a") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise LogicError(f"vvp exited with {run.returncode}, see {log}")
    return parse_summary(run.stdout, bench)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m measure.logic {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    bench = argv[0]
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    try:
        result = simulate(bench, folder)
    except LogicError as error:
        # No equals sign, so that nothing here reads as a figure.
        print(f"logic {bench} failed: {error}", file=sys.stderr)
        return 1
    # The misses by name, on stderr for the same reason.
    prefixes = tuple(prefix for _, _, prefix in BENCHES[bench][3])
    for line in (folder / f"seq_{bench}.log").read_text().splitlines():
        if line.startswith(prefixes):
            print(line, file=sys.stderr)
    for checks_name, figure, _ in BENCHES[bench][3]:
        checks, misses = result[figure]
        print(f"{figure} = {misses}")
        print(f"{checks_name} = {checks}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
