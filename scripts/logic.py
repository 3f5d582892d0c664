#!/usr/bin/env python3
"""The logic bench: compiles the decoder's self-checking testbench and its reset test with Icarus,
runs both, and prints failures and reset_unknowns."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
TABLE = ROOT / "runs/table.csv"

# top module: (its own sources, the figure that it prints)
BENCHES = {
    "amp_ctrl_tb": (["rtl/tb/amp_ctrl_tb.sv", "rtl/tb/amp_ctrl_model.sv"], "failures"),
    "amp_ctrl_reset_tb": (["rtl/tb/amp_ctrl_reset_tb.sv"], "reset_unknowns"),
}


class LogicError(Exception):
    pass


def figure(text, name):
    """The count that a testbench prints once as 'name = N'."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\b", line)]
    if len(lines) != 1:
        raise LogicError(f"expected one line of {name}, found {len(lines)}")
    found = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if not found:
        raise LogicError(f"unreadable line: {lines[0]}")
    return int(found.group(1))


def compile_bench(top, sources, folder):
    image = folder / f"{top}.vvp"
    image.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-I", str(ROOT / "rtl"), "-s", top,
               "-o", str(image), *[str(ROOT / source) for source in sources], str(ROOT / "rtl/amp_ctrl.sv"),
               str(CELLS / "primitives.v"), str(CELLS / "sky130_fd_sc_hd.v")]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or not image.exists():
        raise LogicError(f"iverilog failed on {top}:\n{result.stderr}")
    return image


def run_bench(image, folder):
    result = subprocess.run(["vvp", "-n", str(image), f"+table={TABLE}"], cwd=folder, capture_output=True, text=True)
    (folder / f"{image.stem}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"vvp failed on {image.name} (exit {result.returncode}):\n{result.stdout}{result.stderr}")
    return result.stdout


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        for top, (sources, name) in BENCHES.items():
            output = run_bench(compile_bench(top, sources, folder), folder)
            value = figure(output, name)
            for line in output.splitlines():
                if line.startswith(f"{top}:"):
                    print(line)
            print(f"{name} = {value}", flush=True)
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
