import re
import shutil
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
HANG_GUARD_S = 120
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$", re.MULTILINE)
ERROR = re.compile(r"^\s*error|failed!|no such vector|not available", re.IGNORECASE | re.MULTILINE)


class MeasurementFailed(Exception):
    pass


def inline_includes(text):
    # signoff inlines the deck's $ROOT includes, the measurement blocks among them
    def read(match):
        return inline_includes((ROOT / match.group(1)).read_text())
    return re.sub(r"^\s*\.include\s+\$ROOT/(\S+)\s*$", read, text, flags=re.MULTILINE | re.IGNORECASE)


def deck_text(deck, params, replace):
    text = inline_includes(deck.read_text())
    for name, value in params.items():
        text, count = re.subn(rf"(\.param .*\b{name}=)\S+", rf"\g<1>{value}", text)
        if count != 1:
            raise KeyError(f"no parameter {name} in {deck.name}")
    for old, new in replace:
        if old not in text:
            raise KeyError(f"'{old}' is not in {deck.name} or its includes")
        text = text.replace(old, new)
    return text


def run_deck(deck, names, replace=(), **params):
    """Runs a test deck with its includes inlined; returns its figures and log."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    with tempfile.TemporaryDirectory(prefix=deck.stem + "_") as folder:
        path = Path(folder) / "deck.sp"
        path.write_text(deck_text(deck, params, replace))
        run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                             text=True, timeout=HANG_GUARD_S)
    log = run.stdout + run.stderr
    if run.returncode != 0:
        raise MeasurementFailed(f"ngspice exit {run.returncode}:\n{log[-2000:]}")
    error = ERROR.search(log)
    if error:
        raise MeasurementFailed(f"ngspice reported '{error.group(0)}':\n{log[-2000:]}")
    figures = {name: float(value) for name, value in FIGURE.findall(log)}
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasurementFailed(f"figures missing: {', '.join(missing)}")
    return figures, log
