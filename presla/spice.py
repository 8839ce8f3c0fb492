import os
import re
import shutil
import subprocess
from pathlib import Path

from presla.wrdata import DataError

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "presla.osdi"
BRIDGE = ROOT / "benches" / "bridge.inc"
TIMEOUT = 600

# SKY130's models need the HSPICE compatibility mode, which ngspice reads only from .spiceinit.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

FAILURE = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|doAnalyses|timestep too small|singular matrix"
    r"|no such vector|could not find|cannot open|can't open",
    re.IGNORECASE | re.MULTILINE,
)


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise DataError(f"{name} is not set")
    return value


def existing_file(path, what):
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{what} {path}: file not found")
    return path.resolve()


def run(folder, name, text):
    if shutil.which("ngspice") is None:
        raise DataError("ngspice is not on PATH")
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    try:
        result = subprocess.run(
            ["ngspice", "-b", "-o", log.name, deck.name],
            cwd=folder,
            stdin=subprocess.DEVNULL,
            stdout=subprocess.DEVNULL,
            stderr=subprocess.STDOUT,
            timeout=TIMEOUT,
        )
    except subprocess.TimeoutExpired:
        raise DataError(f"{deck}: ngspice timed out after {TIMEOUT} s") from None
    text = log.read_text(errors="replace") if log.is_file() else ""
    if result.returncode != 0:
        raise DataError(f"{deck}: ngspice exited with status {result.returncode}, see {log}")
    match = FAILURE.search(text)
    if match:
        line = text[text.rfind("\n", 0, match.start()) + 1 : text.find("\n", match.end())]
        raise DataError(f"{deck}: ngspice reported '{line.strip()}', see {log}")
    return log


def model_card(params):
    values = " ".join(f"{key}={value:.12g}" for key, value in params.items())
    return f".model presla_model presla {values}"


def osdi_path():
    return existing_file(OSDI, "compiled model (make model)")
