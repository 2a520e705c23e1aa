"""Logic bench: the model's self-checking testbench and the reset test of rf_ctrl in Icarus"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

MODEL = ["model/rf_regfile.sv", "rtl/rf_ctrl.sv", "tests/logic/tb_regfile.sv"]
RESET = ["rtl/rf_ctrl.sv", "tests/logic/tb_ctrl_reset.sv"]
BENCH_CYCLES = 2000
TRAFFIC_CYCLES = 100000
SEED = 1


class LogicError(Exception):
    """A compile or run that failed, or printed no result."""


def run(command, folder):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise LogicError(f"{command[0]} failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def count(text, name):
    """The one integer printed as 'name = N'."""
    found = re.findall(rf"^{name} = (-?\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise LogicError(f"expected one line '{name} = N', found {len(found)}")
    return int(found[0])


def simulate(root, folder, sources, top, plusargs=()):
    binary = Path(folder) / f"{top}.vvp"
    run(["iverilog", "-g2012", "-I", str(Path(root) / "model"), "-s", top, "-o", str(binary)]
        + [str(Path(root) / source) for source in sources], folder)
    text = run(["vvp", "-n", str(binary), *plusargs], folder)
    for line in text.splitlines():
        if line.startswith(("FAIL", "running")) or re.search(r": \d+ cycles", line):
            print(line)
    sys.stdout.flush()
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", nargs="?", default="bench", choices=["bench", "march", "traffic"])
    parser.add_argument("--cycles", type=int, default=None)
    parser.add_argument("--seed", type=int, default=SEED)
    arguments = parser.parse_args(argv)
    root = Path.cwd()
    folder = Path(os.environ.get("SIGNOFF_DIR") or root / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)

    try:
        cycles = arguments.cycles or (TRAFFIC_CYCLES if arguments.mode == "traffic" else BENCH_CYCLES)
        print(f"model testbench, {arguments.mode}, seed {arguments.seed}")
        text = simulate(root, folder, MODEL, "tb_regfile",
                        [f"+mode={arguments.mode}", f"+cycles={cycles}", f"+seed={arguments.seed}"])
        print(f"failures = {count(text, 'failures')}")
        if arguments.mode == "bench":
            print("reset test of rf_ctrl")
            text = simulate(root, folder, RESET, "tb_ctrl_reset")
            print(f"unknown_outputs = {count(text, 'unknown_outputs')}")
    except LogicError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
