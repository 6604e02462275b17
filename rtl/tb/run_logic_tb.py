#!/usr/bin/env python3
"""gouri_logic's testbenches in Verilator and Icarus, run in $SIGNOFF_DIR
(build/logic_tb by hand). Prints failures, summed over both simulators, and
unknown_outputs from the Icarus reset bench."""

import os
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl" / "gouri_logic.sv"
BENCH = ROOT / "rtl" / "tb" / "gouri_logic_tb.sv"
RESET_BENCH = ROOT / "rtl" / "tb" / "gouri_logic_reset_tb.sv"

# a bound for a hung tool only; the benches end after a fixed count of codes
TOOL_SECONDS = 600


def fail(message):
    print(f"run_logic_tb: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log_path, cwd):
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=cwd, stdout=log, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        try:
            code = process.wait(timeout=TOOL_SECONDS)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            fail(f"{command[0]} ran past {TOOL_SECONDS} s (log {log_path})")
    text = Path(log_path).read_text(errors="replace")
    if code != 0:
        sys.stderr.write(text[-4000:])
        fail(f"{command[0]} exited with {code} (log {log_path})")
    return text


def figure(text, name, log_path):
    values = re.findall(rf"^{name} = (\S*)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        fail(f"{log_path} prints {name} {len(values)} times, not once")
    if not re.fullmatch(r"\d+", values[0]):
        fail(f"{log_path} prints {name} = {values[0]}, not a count")
    return int(values[0])


def verilator(folder):
    build = folder / "verilator"
    log = folder / "verilator_build.log"
    run(["verilator", "--binary", "--timing", "-j", "2", "--top-module", "gouri_logic_tb",
         "--Mdir", str(build), "-o", "gouri_logic_tb", str(RTL), str(BENCH)], log, folder)
    log = folder / "verilator_run.log"
    return run([str(build / "gouri_logic_tb")], log, folder), log


def icarus(folder, top, bench):
    image = folder / "icarus" / f"{top}.vvp"
    image.parent.mkdir(exist_ok=True)
    run(["iverilog", "-g2012", "-s", top, "-o", str(image), str(RTL), str(bench)],
        folder / f"icarus_{top}_build.log", folder)
    log = folder / f"icarus_{top}_run.log"
    return run(["vvp", "-n", str(image)], log, folder), log


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_tb").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("verilator", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")

    # stale builds must never be run again
    for old in ("verilator", "icarus"):
        shutil.rmtree(folder / old, ignore_errors=True)

    failures = 0
    text, log = verilator(folder)
    failures += figure(text, "failures", log)
    text, log = icarus(folder, "gouri_logic_tb", BENCH)
    failures += figure(text, "failures", log)
    text, log = icarus(folder, "gouri_logic_reset_tb", RESET_BENCH)
    failures += figure(text, "failures", log)
    unknown_outputs = figure(text, "unknown_outputs", log)

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")


if __name__ == "__main__":
    main()
