import os
import shutil
import subprocess
import sys

import pytest

from measure.logic import BENCHES, ROOT, figures_from, report, simulate
from measure.table import MeasureError


def bench(cases, name):
    return [cases / "logic" / name / "bench.sv"]


def copy_design(folder):
    """The sequencer and the logic benches in a folder of their own."""
    for part in ["rtl", "bench/logic"]:
        shutil.copytree(ROOT / part, folder / part)
    return folder


# TRANSCRIPT

def test_figures_and_other_lines(cases, tmp_path):
    transcript = simulate(bench(cases, "good"), tmp_path, "good")
    figures, others = figures_from(transcript, ["failures", "reads"])
    assert figures == {"failures": 2.0, "reads": 40.0}
    assert others[0] == "read of row 3 passed"


@pytest.mark.parametrize("name, message", [
    ("garbled", "failures: '2O' is not a number"),
    ("twice", "figure failures printed twice"),
    ("no_figure", "no figure failures"),
])
def test_bad_transcript_fails(cases, tmp_path, name, message):
    transcript = simulate(bench(cases, name), tmp_path, name)
    with pytest.raises(MeasureError, match=message):
        figures_from(transcript, ["failures", "reads"])


def test_infinite_figure_fails():
    with pytest.raises(MeasureError, match="came out as inf"):
        figures_from("failures = inf\nreads = 40\n", ["failures", "reads"])


# RUNS THAT CANNOT FINISH

@pytest.mark.parametrize("name, message", [
    ("fatal", "vvp exited with 1 on fatal"),
    ("syntax", "iverilog failed on syntax"),
])
def test_failed_run_fails(cases, tmp_path, name, message):
    with pytest.raises(MeasureError, match=message):
        simulate(bench(cases, name), tmp_path, name)


def test_missing_source_fails(tmp_path):
    with pytest.raises(MeasureError, match="none.sv: file missing"):
        simulate([tmp_path / "none.sv"], tmp_path, "none")


def test_unknown_bench_fails(tmp_path):
    with pytest.raises(MeasureError, match="no logic bench 'sequence'"):
        report("sequence", tmp_path)


def test_command_without_bench_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    finished = subprocess.run([sys.executable, "-m", "measure.logic"], cwd=ROOT, env=environment,
                              capture_output=True, text=True)
    assert finished.returncode == 1
    assert "usage" in finished.stderr


# RESET TEST ON THE DESIGN

def reset_figures(folder, work):
    sources, required = BENCHES["reset"]
    return figures_from(simulate([folder / source for source in sources], work, "reset"), required)[0]


def test_reset_command_prints_figures(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    finished = subprocess.run([sys.executable, "-m", "measure.logic", "reset"], cwd=ROOT, env=environment,
                              capture_output=True, text=True)
    assert finished.returncode == 0, finished.stderr
    assert "x_outputs = 0" in finished.stdout.splitlines()
    assert (tmp_path / "reset.log").is_file()


def test_reset_test_finds_uninitialised_output(cases, tmp_path):
    design = copy_design(tmp_path / "design")
    work = tmp_path / "work"
    work.mkdir()
    clean = reset_figures(design, work)
    subprocess.run(["patch", "-p1", "-d", str(design), "-i", str(cases / "logic" / "uninitialised.patch")],
                   check=True, capture_output=True)
    broken = reset_figures(design, work)
    assert clean["x_outputs"] == 0
    assert broken["x_outputs"] == 4
    assert broken["reset_checks"] == clean["reset_checks"] > 100


# FIGURES OF THE SEQUENCER BENCH

@pytest.mark.parametrize("name", ["samples", "sample_gate_checks", "compared_samples", "sample_outs_error_pct"])
def test_sequencer_without_sample_figure_fails(name):
    _, required = BENCHES["sequencer"]
    transcript = "".join(f"{figure} = 0\n" for figure in required if figure != name)
    with pytest.raises(MeasureError, match=f"no figure {name}"):
        figures_from(transcript, required)
