import hashlib
import re
import subprocess
from pathlib import Path

from parload.config import ROOT

SAMPLE_CONFIG = ROOT / "signoff" / "parload.toml"
FULL_CONFIG = ROOT / "signoff" / "parload_full.toml"


class NetlistError(RuntimeError):
    pass


def subckt_text(path: Path, cell: str) -> str:
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{cell}: netlist {path} is missing")
    lines = path.read_text().splitlines()
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"^\s*\.subckt\s+{re.escape(cell)}(\s|$)", line, re.IGNORECASE)), None)
    if start is None:
        raise NetlistError(f"{cell}: netlist {path} has no .subckt {cell}")
    for index in range(start + 1, len(lines)):
        if re.match(r"^\s*\.ends\b", lines[index], re.IGNORECASE):
            return "\n".join(lines[start:index + 1]) + "\n"
        if re.match(r"^\s*\.subckt\b", lines[index], re.IGNORECASE):
            break
    raise NetlistError(f"{cell}: netlist {path} has no .ends after line {start + 1}")


def ports(path: Path, cell: str) -> list[str]:
    first = subckt_text(path, cell).splitlines()[0]
    return first.split()[2:]


def resistor_count(text: str) -> int:
    return sum(1 for line in text.splitlines() if re.match(r"^\s*r\S*\s", line, re.IGNORECASE))


def check_rc(path: Path, cell: str) -> str:
    """The cell's subcircuit, which must hold resistors; a C-only extraction moves delays by about 9%."""
    text = subckt_text(path, cell)
    if resistor_count(text) == 0:
        raise NetlistError(
            f"{cell}: netlist {path} has no resistor; it is not the RC extraction, so list the cell "
            "with parasitics = \"rc\" in the sign-off configuration that extracts it")
    return text


def digest(path: Path, cell: str) -> str:
    return hashlib.sha256(check_rc(path, cell).encode()).hexdigest()


def run_extract(cells: list[str], config: Path, folder: Path, logs: Path) -> None:
    """`signoff extract` of the cells as the configuration lists them, CELL.spice into folder."""
    command = ["signoff", "extract", str(config), *cells, "--to", str(folder), "--out", str(logs)]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise NetlistError("signoff is not on PATH") from None
    if result.returncode != 0:
        raise NetlistError(f"{' '.join(command)} ended with status {result.returncode}: "
                           f"{(result.stdout + result.stderr).strip()[-2000:]}")


def extract(cells: list[str], config: Path, build: Path) -> dict[str, Path]:
    """RC netlists of the cells by `signoff extract`, the very netlists that the sign-off simulates."""
    folder = Path(build) / "extracted"
    run_extract(cells, config, folder, Path(build) / "extract")
    netlists = {}
    for cell in cells:
        path = folder / f"{cell}.spice"
        check_rc(path, cell)
        netlists[cell] = path
    return netlists
