import os
import re
import subprocess
from pathlib import Path

from measure.table import MeasureError

ROOT = Path(__file__).resolve().parents[1]
NGSPICE_ERROR = re.compile(r"(?i)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                           r"no such vector|undefined parameter|unable to open|could not find|warning from checkvalid")


def environment_file(name):
    value = os.environ.get(name)
    if not value or not Path(value).is_file():
        raise MeasureError(f"{name} does not name a file")
    return Path(value)


def compose(deck, header, cells, **params):
    """A bench deck with the corner's header, the cells and the given parameters after its title."""
    lines = deck.splitlines()
    if not lines or lines[0].startswith("."):
        raise MeasureError("deck: no title line")

    def absolute(match):
        path = ROOT / match[2]
        return f'{match[1]}"{path}"' if not Path(match[2]).is_absolute() and path.is_file() else match[0]

    body = [re.sub(r"(?i)^(\.include\s+)['\"]?([^'\"\s]+)['\"]?", absolute, line) for line in lines[1:]]
    head = [lines[0], f'.include "{header}"', f'.include "{cells}"']
    if params:
        head.append(".param " + " ".join(f"{name}={value:g}" for name, value in params.items()))
    return "\n".join([*head, *body]) + "\n"


def simulate(deck):
    """Run ngspice on a deck in its own folder and return what it printed. Any error fails."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    except OSError as error:
        raise MeasureError(f"ngspice did not start: {error}") from None
    log.write_text(done.stdout + done.stderr)
    errors = [line.strip() for line in (done.stdout + done.stderr).splitlines() if NGSPICE_ERROR.search(line)]
    if done.returncode != 0 or errors:
        raise MeasureError(f"ngspice failed on {deck.name} (exit {done.returncode}): {'; '.join(errors[:2])}; see {log}")
    return done.stdout


def printed(output, name):
    """The number that a deck printed as 'name = value'. A missing or repeated figure fails."""
    values = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", output)
    if len(values) != 1:
        raise MeasureError(f"deck printed {name} {len(values)} times, once expected")
    try:
        return float(values[0])
    except ValueError:
        raise MeasureError(f"deck printed {name} = {values[0]}, not a number") from None


# NETLISTS

def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        line = re.sub(r"\s(;|\$ ).*", "", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError("netlist: continuation line before any card")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def positional(words):
    """Nodes and model of an instance, without its parameters."""
    for position, word in enumerate(words):
        if "=" in word or word.lower() == "params:":
            return words[:position]
    return words
