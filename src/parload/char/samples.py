import shutil
from pathlib import Path

from parload.char.tables import CharError
from parload.config import ROOT

SAMPLES = ROOT / "samples"

# committed views and the built files they are copied from, relative to samples/ and build/
VIEWS = {"lib/tt/sky130_fd_sc_hdll__nand2_8.lib": "lib/tt/sky130_fd_sc_hdll__nand2_8.lib",
         "lib/ss/sky130_fd_sc_hd__xor2_1.lib": "lib/ss/sky130_fd_sc_hd__xor2_1.lib"}


def copy_samples(build: Path, samples: Path = SAMPLES) -> list[Path]:
    written = []
    for committed, built in VIEWS.items():
        source = Path(build) / built
        if not source.is_file():
            raise CharError(f"{source} is not built; run parload run --sample first")
        target = Path(samples) / committed
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(source, target)
        written.append(target)
    return written
