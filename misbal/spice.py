# ---------------------------------------------------------------------------
# spice.py : one ngspice batch run with its failure checks
# ---------------------------------------------------------------------------
import os
import subprocess
from pathlib import Path


class SimulationError(RuntimeError):
    pass


def run_ngspice(folder, deck, data):
    """Run folder/deck in batch and return the path of the data file it writes."""
    folder = Path(folder)
    data = folder / data
    if data.exists():
        data.unlink()

    # Outside signoff, give ngspice the PDK's hsa mode, which its geometry needs.
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        (folder / ".spiceinit").write_text("set ngbehavior=hsa\n")
        environment["SPICE_USERINIT_DIR"] = str(folder)

    run = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment,
                         capture_output=True, text=True)
    log = folder / (Path(deck).stem + ".log")
    log.write_text(run.stdout + run.stderr)
    failed = [line for line in (run.stdout + run.stderr).splitlines()
              if line.lower().startswith("error")
              or "simulation interrupted" in line.lower()]
    if run.returncode != 0 or failed:
        raise SimulationError(f"ngspice failed on {folder / deck}, see {log.name}")
    if not data.exists():
        raise SimulationError(f"ngspice wrote no {data.name}, see {log.name}")
    return data
