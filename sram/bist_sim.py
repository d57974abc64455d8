"""Command bench bist_sim: the March C- controller's self-checking bench, its reset and start test and its run against the macro's Verilog view under Icarus."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# top module, sources from the project root, figures of its summary lines
BENCHES = (
    ("mbist_tb", ("rtl/mbist.sv", "tb/sram_array.sv", "tb/mbist_tb.sv"), ("failures",)),
    ("mbist_reset_tb", ("rtl/mbist.sv", "tb/sram_array.sv", "tb/mbist_reset_tb.sv"),
     ("unknown_outputs", "control_failures")),
    ("mbist_view_tb", ("rtl/mbist.sv", "views/sram16x16.sv", "tb/phase_generator.sv", "tb/mbist_view_tb.sv"),
     ("view_failures", "view_input_violations", "view_violations_detected")),
)


class BenchError(RuntimeError):
    pass


def summary(log, name):
    """N of the one summary line 'name = N' of a bench log."""
    lines = [line.strip() for line in log.splitlines() if re.match(rf"\s*{re.escape(name)}\s*=", line)]
    if not lines:
        raise BenchError(f"no summary line '{name} = N'")
    if len(lines) > 1:
        raise BenchError(f"{len(lines)} summary lines '{name} = N' instead of one")
    match = re.fullmatch(rf"{re.escape(name)} = (\d+)", lines[0])
    if not match:
        raise BenchError(f"summary line not understood: {lines[0]!r}")
    return int(match.group(1))


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def run_bench(folder, top, sources, figures):
    iverilog, vvp = tool("iverilog"), tool("vvp")
    missing = [source for source in sources if not (ROOT / source).is_file()]
    if missing:
        raise BenchError(f"{missing[0]} is missing")

    # compile
    image = folder / f"{top}.vvp"
    compile_log = folder / f"{top}.compile.log"
    image.unlink(missing_ok=True)
    command = [iverilog, "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), "-s", top, *sources]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    compile_log.write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog could not compile {top} (exit code {done.returncode}); see {compile_log}")

    # simulate
    log_path = folder / f"{top}.log"
    done = subprocess.run([vvp, "-n", str(image)], cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = done.stdout + done.stderr
    log_path.write_text(log)
    if done.returncode != 0:
        raise BenchError(f"vvp ended {top} with exit code {done.returncode}; see {log_path}")
    try:
        return {figure: summary(log, figure) for figure in figures}
    except BenchError as error:
        raise BenchError(f"{top}: {error}; see {log_path}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sram.bist_sim", description=__doc__)
    parser.add_argument("--out", help="folder for the images and logs (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    out = args.out or os.environ.get("SIGNOFF_DIR")
    if not out:
        print("error: bist_sim: SIGNOFF_DIR is not set and no --out was given", file=sys.stderr)
        return 1
    folder = Path(out).resolve()
    figures = {}
    try:
        folder.mkdir(parents=True, exist_ok=True)
        for top, sources, names in BENCHES:
            figures.update(run_bench(folder, top, sources, names))
    except (OSError, BenchError) as error:
        print(f"error: bist_sim: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
