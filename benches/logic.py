"""Icarus runs of the controller's testbenches and the figures that they print."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONTROLLER = ROOT / "rtl" / "chows_ctrl.sv"
BENCH_SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$")
RESET_SUMMARY = re.compile(r"^(\d+) resets, (\d+) unknown output bits$")


def kit_models():
    """The kit's cell models, for the hand-placed clock gates."""
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    return [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]


def run_folder(name):
    """$SIGNOFF_DIR under the sign-off command, else a folder of the bench's own under build/."""
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def simulate(top, testbench, folder):
    """Compiles the controller with a testbench in Icarus and runs it; returns what it printed."""
    folder = Path(folder)
    image = folder / f"{top}.vvp"
    compile_log = folder / f"{top}_iverilog.log"
    command = ["iverilog", "-g2012", "-gno-specify", "-s", top, "-o", str(image), str(CONTROLLER), str(testbench), *map(str, kit_models())]
    with open(compile_log, "w") as out:
        status = subprocess.run(command, cwd=ROOT, stdout=out, stderr=subprocess.STDOUT)
    if status.returncode != 0:
        raise RuntimeError(f"iverilog failed on {testbench}; see {compile_log}")

    run_log = folder / f"{top}.log"
    with open(run_log, "w") as out:
        status = subprocess.run(["vvp", "-n", str(image)], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = run_log.read_text()
    if status.returncode != 0:
        raise RuntimeError(f"vvp exited with {status.returncode} on {top}; see {run_log}")
    return text


def one_summary(text, pattern, what):
    """The numbers of the single line that matches pattern; none or several is an error."""
    found = [pattern.match(line.strip()) for line in text.splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise ValueError(f"expected one {what} line, found {len(found)}")
    return tuple(int(group) for group in found[0].groups())


def bench_summary(text):
    """(failures, cases) from the controller bench's summary line."""
    passed, failed = one_summary(text, BENCH_SUMMARY, "'N passed, M failed'")
    return failed, passed + failed


def reset_summary(text):
    """(unknown output bits, resets) from the reset test's summary line."""
    resets, unknown = one_summary(text, RESET_SUMMARY, "'N resets, M unknown output bits'")
    if resets == 0:
        raise ValueError("the reset test ran no reset")
    return unknown, resets
