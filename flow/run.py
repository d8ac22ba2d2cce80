import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

import activity
import figures

FLOW_DIR = Path(__file__).resolve().parent
STAGE_FOLDERS = ("logs", "objects", "reports", "results")


def work_folder(arguments):
    if arguments:
        return Path(arguments[0]).resolve()
    if "SIGNOFF_DIR" in os.environ:
        return Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    return FLOW_DIR.parent / "build" / "flow"


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(arguments):
    if len(arguments) > 1:
        print("usage: run.py [WORK_FOLDER]", file=sys.stderr)
        return 2
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    if not Path(flow_home, "Makefile").is_file():
        print(f"error: no OpenROAD-flow-scripts Makefile in {flow_home}", file=sys.stderr)
        return 1

    # FRESH WORK FOLDER
    work = work_folder(arguments)
    work.mkdir(parents=True, exist_ok=True)
    for name in STAGE_FOLDERS:
        shutil.rmtree(work / name, ignore_errors=True)
    activity_table = work / "activity.tcl"
    activity_table.write_text(activity.tcl(activity.activities(activity.decisions(activity.sine()))))

    # FLOW
    # Yosys's abc can hang when TMPDIR is long, so it is set to /tmp.
    environment = dict(os.environ, FLOW_HOME=flow_home, FOUPIPE_ACTIVITY=str(activity_table), TMPDIR="/tmp")
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
               f"WORK_HOME={work}"]
    log_path = work / "flow.log"
    start_cpu, start_wall = cpu_seconds(), time.monotonic()
    with open(log_path, "w") as log:
        status = subprocess.run(command, cwd=work, env=environment, stdout=log, stderr=subprocess.STDOUT).returncode
    cpu, wall = cpu_seconds() - start_cpu, time.monotonic() - start_wall
    print(f"flow: {cpu / 60:.2f} CPU-minutes, {wall / 60:.2f} minutes, log {log_path}", file=sys.stderr)
    if status != 0:
        print("".join(log_path.read_text().splitlines(keepends=True)[-30:]), file=sys.stderr)
        print(f"error: the flow stopped with exit status {status}", file=sys.stderr)
        return 1

    # FIGURES
    return figures.main([str(work)])


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
