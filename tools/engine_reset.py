#!/usr/bin/env python3
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import model_sim


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="engine_reset_"))
    folder.mkdir(parents=True, exist_ok=True)
    binary = model_sim.compile_bench(folder, model_sim.RTL + ["tb/engine_reset_tb.sv"], "engine_reset_tb")
    result = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True, timeout=600)
    text = result.stdout + result.stderr
    (folder / "run.log").write_text(text)
    if result.returncode != 0 or "$finish" not in text:
        raise model_sim.SimulationError(f"the reset test failed, see {folder / 'run.log'}")
    complaints = [line for line in text.splitlines() if line.startswith("engine_reset:")]
    figures = model_sim.read_log(folder / "run.log")
    for name in ("checks", "unknown_outputs"):
        if name not in figures:
            raise model_sim.SimulationError(f"the reset test printed no {name}")
    if figures["checks"] < 1000:
        raise model_sim.SimulationError(f"the reset test checked the outputs only {figures['checks']:.0f} times")
    print(f"checks = {figures['checks']:.0f}")
    print(f"unknown_outputs = {figures['unknown_outputs']:.0f}")
    if complaints:
        raise model_sim.SimulationError("; ".join(complaints))


if __name__ == "__main__":
    try:
        main()
    except (model_sim.SimulationError, subprocess.TimeoutExpired) as error:
        print(f"engine_reset: {error}", file=sys.stderr)
        sys.exit(1)
