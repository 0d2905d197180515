# ---------------------------------------------------------------------------
# spice.py : ngspice runs in batch and pipe mode with failure checks
# ---------------------------------------------------------------------------
import os
import subprocess
import time
from pathlib import Path

POLL = 0.05     # s between looks for a pipe step's marker


class SimulationError(RuntimeError):
    pass


def environment(folder):
    """Outside signoff, give ngspice the PDK's hsa mode, which its geometry needs."""
    env = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in env:
        (Path(folder) / ".spiceinit").write_text("set ngbehavior=hsa\n")
        env["SPICE_USERINIT_DIR"] = str(folder)
    return env


def signoff_environment():
    """(folder, header, netlist, vdd, temp) of a command bench's run."""
    try:
        return (os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]),
                float(os.environ["SIGNOFF_TEMP"]))
    except (KeyError, ValueError) as error:
        raise SimulationError(f"signoff environment incomplete: {error}") from None


def failures(text):
    return [line for line in text.splitlines()
            if line.lower().startswith("error")
            or "simulation interrupted" in line.lower()
            or "no such file or directory" in line.lower()]


def run_ngspice(folder, deck, data):
    """Run folder/deck in batch and return the path of the data file it writes."""
    folder = Path(folder)
    data = folder / data
    if data.exists():
        data.unlink()

    run = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment(folder),
                         capture_output=True, text=True)
    log = folder / (Path(deck).stem + ".log")
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0 or failures(run.stdout + run.stderr):
        raise SimulationError(f"ngspice failed on {folder / deck}, see {log.name}")
    if not data.exists():
        raise SimulationError(f"ngspice wrote no {data.name}, see {log.name}")
    return data


# ---------------------------------------------------------------------------
# Pipe mode
# ---------------------------------------------------------------------------
# ngspice's output goes to a file, never to a pipe that could fill and stall
# it. Each step ends by touching a marker file, which is what is waited for.

def start_pipe(folder, deck, log):
    folder = Path(folder)
    if not (folder / deck).exists():
        raise SimulationError(f"no deck {folder / deck}")
    stream = open(log, "w")
    try:
        return subprocess.Popen(["ngspice", "-p", deck], cwd=folder, env=environment(folder),
                                stdin=subprocess.PIPE, stdout=stream,
                                stderr=subprocess.STDOUT, text=True)
    finally:
        stream.close()


def send(process, commands):
    try:
        process.stdin.write(commands)
        process.stdin.flush()
    except (BrokenPipeError, OSError) as error:
        raise SimulationError(f"ngspice closed its input: {error}") from None


def wait_for(process, marker, log):
    """Wait until marker exists, failing if ngspice ends first."""
    marker = Path(marker)
    while not marker.exists():
        if process.poll() is not None:
            raise SimulationError(
                f"ngspice ended (exit {process.returncode}) before {marker.name}, see {Path(log).name}")
        time.sleep(POLL)


def finish(process, log):
    """Quit the session and fail on any error that its log holds."""
    if process.poll() is None:
        try:
            send(process, "quit\n")
            process.stdin.close()
        except SimulationError:
            pass
    process.wait()
    text = Path(log).read_text(errors="replace")
    if process.returncode != 0 or failures(text):
        raise SimulationError(f"ngspice logged a failure, see {Path(log).name}")
