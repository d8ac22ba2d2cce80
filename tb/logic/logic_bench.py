import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = "rtl/foupipe_align.sv"
MODEL = "model/foupipe_model.sv"

# name: (sources, top module, figures it must print)
BENCHES = {
    "reset": ([RTL, "tb/logic/foupipe_reset_tb.sv"], "foupipe_reset_tb", ["reset_checks", "unknown_outputs"]),
    "logic": ([MODEL, RTL, "tb/logic/foupipe_logic_tb.sv"], "foupipe_logic_tb",
              ["codes_checked", "wakes_checked", "failures", "unknown_outputs"]),
}
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S.*?)\s*$")


class BenchError(Exception):
    pass


def build(sources, top, program, root=ROOT):
    missing = [source for source in sources if not (root / source).is_file()]
    if missing:
        raise BenchError(f"missing source {', '.join(missing)}")
    command = ["iverilog", "-g2012", "-Wall", "-o", str(program), "-s", top] + [str(root / source) for source in sources]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("iverilog is not installed") from None
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on {top}:\n{result.stdout}{result.stderr}")
    return result.stdout + result.stderr


def simulate(program, folder):
    try:
        result = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, cwd=folder)
    except FileNotFoundError:
        raise BenchError("vvp is not installed") from None
    text = result.stdout + result.stderr
    if result.returncode != 0:
        raise BenchError(f"vvp {program.name} ended with status {result.returncode}:\n{text}")
    for line in text.splitlines():
        if line.startswith(("ERROR:", "FATAL:")):
            raise BenchError(f"vvp {program.name}: {line}")
    return text


def figures(text, names):
    """The counts printed as 'name = N', each exactly once and a whole number of at least 0."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{name} is printed twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"{name} reads {value!r}, not a count")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no figure {', '.join(missing)}")
    return found


def run_bench(name, folder, root=ROOT):
    sources, top, names = BENCHES[name]
    program = folder / f"{name}.vvp"
    log = build(sources, top, program, root)
    log += simulate(program, folder)
    (folder / f"{name}.log").write_text(log)
    return figures(log, names)


def combine(reset, logic):
    """The bench's figures from the two runs; a run that checked nothing fails."""
    if reset["reset_checks"] == 0:
        raise BenchError("the reset test checked no output")
    if logic["codes_checked"] == 0 or logic["wakes_checked"] == 0:
        raise BenchError("the logic testbench checked no code or no wake")
    return {
        "failures": logic["failures"],
        "unknown_outputs": reset["unknown_outputs"] + logic["unknown_outputs"],
        "codes_checked": logic["codes_checked"],
        "wakes_checked": logic["wakes_checked"],
    }


def main(arguments):
    folder = Path(arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        results = combine(run_bench("reset", folder), run_bench("logic", folder))
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
