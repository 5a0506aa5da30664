import math
import re
import subprocess
import sys
from pathlib import Path

from measure.spice import ROOT
from measure.table import MeasureError, emit, run, run_folder

# Sources with the bench first, for its timescale, and the figures that every run must print
BENCHES = {
    "sequencer": (["bench/logic/sequencer_tb.sv", "rtl/column_model.sv", "rtl/sequencer.sv"],
                  ["failures", "reads", "checked_reads", "marked_reads", "cds_error_pct", "samples",
                   "sample_gate_checks", "compared_samples", "sample_outs_error_pct"]),
    "reset": (["bench/logic/reset_tb.sv", "rtl/sequencer.sv"],
              ["x_outputs", "reset_checks"]),
}
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*) = (.*?)\s*$")


def simulate(sources, folder, name):
    """Compile the sources with Icarus into folder and return what the run printed."""
    sources = [Path(source) for source in sources]
    for source in sources:
        if not source.is_file():
            raise MeasureError(f"{source}: file missing")
    image = Path(folder) / f"{name}.vvp"
    try:
        compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), *map(str, sources)],
                                  capture_output=True, text=True)
        if compiled.returncode != 0:
            raise MeasureError(f"iverilog failed on {name}: {compiled.stderr.strip()}")
        ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    except FileNotFoundError as error:
        raise MeasureError(f"{error.filename} is not installed") from None
    if ran.returncode != 0:
        tail = (ran.stdout + ran.stderr).strip().splitlines()[-5:]
        raise MeasureError(f"vvp exited with {ran.returncode} on {name}: {' | '.join(tail)}")
    return ran.stdout


def figures_from(transcript, required):
    """Figures printed as 'name = number', and every other line in its order."""
    figures, others = {}, []
    for line in transcript.splitlines():
        match = FIGURE.match(line)
        if not match:
            others.append(line)
            continue
        name, text = match.groups()
        if name in figures:
            raise MeasureError(f"figure {name} printed twice")
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"figure {name}: '{text}' is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"figure {name} came out as {text}")
        figures[name] = value

    missing = [name for name in required if name not in figures]
    if missing:
        raise MeasureError(f"no figure {', '.join(missing)} in the bench's output")
    return figures, others


def report(name, folder):
    if name not in BENCHES:
        raise MeasureError(f"no logic bench '{name}' (known: {', '.join(BENCHES)})")
    sources, required = BENCHES[name]
    transcript = simulate([ROOT / source for source in sources], folder, name)
    (Path(folder) / f"{name}.log").write_text(transcript)
    figures, others = figures_from(transcript, required)
    for line in others:
        print(line)
    for figure, value in figures.items():
        emit(figure, value)


def main():
    if len(sys.argv) != 2:
        raise MeasureError("usage: python3 -m measure.logic sequencer|reset")
    report(sys.argv[1], run_folder())


if __name__ == "__main__":
    sys.exit(run(main))
