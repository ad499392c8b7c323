#!/usr/bin/env python3
"""acrx_bist logic bench in Icarus"""
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
WORK = ROOT / "build" / "logic"
SOURCES = [ROOT / "tests" / "logic" / "tb_acrx_bist.sv", ROOT / "rtl" / "acrx_bist.sv"]


def fail(message):
    print(f"logic: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    # Use the Icarus on PATH, never the older one in /usr/bin
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    if not iverilog or not vvp or iverilog.startswith("/usr/bin/"):
        fail(f"no suitable Icarus Verilog on PATH (found {iverilog})")
    WORK.mkdir(parents=True, exist_ok=True)

    # Compile
    image = WORK / "tb_acrx_bist.vvp"
    print("logic: compiling", flush=True)
    result = subprocess.run([iverilog, "-g2012", "-Wall", "-o", str(image), *map(str, SOURCES)],
                            capture_output=True, text=True)
    if result.returncode:
        fail(f"iverilog failed\n{result.stdout}{result.stderr}")

    # Simulate and echo the test names and failures
    result = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True, timeout=600)
    for line in result.stdout.splitlines():
        if line.startswith(("test ", "FAIL")):
            print(f"logic: {line}", flush=True)
    summary = re.search(r"(?m)^summary failures (\d+) unknown_outputs (\d+)$", result.stdout)
    if result.returncode or not summary:
        fail(f"the bench did not finish\n{result.stdout[-2000:]}{result.stderr}")

    print(f"failures = {summary[1]}")
    print(f"unknown_outputs = {summary[2]}")


if __name__ == "__main__":
    main()
