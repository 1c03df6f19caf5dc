"""Tildo command benches, run by signoff through $SIGNOFF_HEADER and $SIGNOFF_NETLIST"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# ngspice lines that void a run
FAILED = re.compile(r"^\s*(error\b|.*simulation\(s\) aborted|.*timestep too small)", re.IGNORECASE)


def environment():
    """Run folder, header, netlist, temperature and kit that signoff hands a command bench."""
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
                Path(os.environ["SIGNOFF_NETLIST"]), float(os.environ["SIGNOFF_TEMP"]), Path(os.environ["PDK_ROOT"]))
    except (KeyError, ValueError) as error:
        raise MeasureError(f"the environment lacks {error}") from None


def start(name, decks, levels):
    """A bench of the decks in decks, the run folder and the run's temperature, from signoff's environment."""
    folder, header, netlist, temperature, kit = environment()
    return Bench(name, decks, levels, folder, header, netlist, kit), folder, temperature


class Bench:
    """Decks of one folder, filled in and run by ngspice in the run folder."""

    def __init__(self, name, decks, levels, folder, header, netlist, kit):
        self.name, self.decks, self.folder = name, decks, folder
        self.tokens = {"@HEADER@": header, "@NETLIST@": netlist, "@CELLS@": folder / f"{name}_cells.spice"}
        lines = [f".include {kit / KIT_CELLS}"] + [f".include {ROOT / level}" for level in levels]
        self.tokens["@CELLS@"].write_text("* Tildo levels and bench parts\n" + "\n".join(lines) + "\n")

    def spice(self, template, run=None, **values):
        """Run a deck as run.sp, with @NAME@ tokens filled from values, and return its log and CPU seconds."""
        run = run or Path(template).name
        text = (self.decks / f"{template}.sp").read_text()
        tokens = {**self.tokens, **{f"@{key.upper()}@": value for key, value in values.items()}}
        for token, value in tokens.items():
            text = text.replace(token, str(value))
        (self.folder / f"{run}.sp").write_text(text)
        print(f"{self.name}: ngspice {run}", file=sys.stderr, flush=True)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        result = subprocess.run(["ngspice", "-b", f"{run}.sp"], cwd=self.folder, capture_output=True, text=True)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        log = result.stdout + result.stderr
        (self.folder / f"{run}.log").write_text(log)
        failed = [line for line in log.splitlines() if FAILED.match(line)]
        if result.returncode != 0 or failed:
            raise MeasureError(f"ngspice {run} failed ({result.returncode}): {'; '.join(failed[:3])}")
        return log, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
