import math
import os
import re
import subprocess
import sys
from pathlib import Path

from aaf import raw

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
OSDI = ROOT / "build" / "model" / "aaf_integrator.osdi"

# the kit's ngspice settings, which signoff gives its own runs
INIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"

NGSPICE = ["ngspice", "-b", "deck.sp"]

# a run that uses no CPU for IDLE_POLLS polls in a row has hung
POLL_S = 5
IDLE_POLLS = 24

PRINTED = re.compile(r"^(\w+) = (\S+)$")
FAILED = re.compile(r"^\s*error|no such command|unknown model type|unable to find definition"
                    r"|interrupted due to error|timestep too small", re.IGNORECASE)


def deck(bench, header, netlist, code=None, includes=(), title=None, parameters=None):
    """A bench's own deck with the corner's models and cells, its trim code and parameters altered."""
    altered = dict(parameters or {})
    if code is not None:
        altered = {"code": code, **altered}
    lines = (BENCHES / f"{bench}.sp").read_text().splitlines()
    text = [title or lines[0], f".include {header}", f".include {netlist}"]
    text += [f".include {include}" for include in includes]
    for line in lines[1:]:
        if line.startswith(".include "):
            line = f".include {BENCHES / line.split()[1]}"
        text.append(line)
        if line.strip() == ".control" and altered:
            text += [f"alterparam {name} = {value:.9g}" if isinstance(value, float)
                     else f"alterparam {name} = {value}" for name, value in altered.items()]
            text.append("reset")
    return "\n".join(text) + "\n"


def cpu_ticks(pid):
    """User and system clock ticks that a process has used so far."""
    fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    return int(fields[11]) + int(fields[12])


def execute(name, run, attempts):
    """ngspice on the run's deck; a run that takes no CPU over IDLE_POLLS polls is stopped and started again.

    Returns the exit status, the output and how many runs were stopped.
    """
    for attempt in range(attempts):
        with open(run / "stdout.txt", "w") as out, open(run / "stderr.txt", "w") as err:
            process = subprocess.Popen(NGSPICE, cwd=run, stdout=out, stderr=err, text=True)
            idle, last = 0, None
            while True:
                try:
                    process.wait(timeout=POLL_S)
                    break
                except subprocess.TimeoutExpired:
                    ticks = cpu_ticks(process.pid)
                    idle = idle + 1 if ticks == last else 0
                    last = ticks
                    if idle >= IDLE_POLLS:
                        process.kill()
                        process.wait()
                        break
        if idle < IDLE_POLLS:
            output = (run / "stdout.txt").read_text(errors="replace")
            return process.returncode, output, output + (run / "stderr.txt").read_text(errors="replace"), attempt
    raise RuntimeError(f"{name}: ngspice took no CPU for {IDLE_POLLS} polls of {POLL_S} s, "
                       f"{attempts} times out of {attempts}")


def run(name, text, folder, osdi=False, tolerated=None, attempts=1):
    """Runs a deck in its own folder and returns the folder and what the deck printed.

    Lines that the pattern tolerated matches are not taken as errors; the caller judges them.
    """
    run = Path(folder) / name
    run.mkdir(parents=True, exist_ok=True)
    init = INIT
    if osdi:
        if not OSDI.is_file():
            raise RuntimeError(f"{OSDI} is not built (make model)")
        init += f"osdi {OSDI}\n"
    (run / ".spiceinit").write_text(init)
    (run / "deck.sp").write_text(text)
    status, stdout, output, stopped = execute(name, run, attempts)
    (run / "run.log").write_text(output)
    (run / "stopped.txt").write_text(f"{stopped}\n")
    errors = [line for line in output.splitlines()
              if FAILED.search(line) and not (tolerated and tolerated.search(line))]
    if status != 0 or errors:
        raise RuntimeError(f"{name}: ngspice failed "
                           f"({errors[0] if errors else f'exit {status}'})")

    printed = {}
    for line in stdout.splitlines():
        match = PRINTED.match(line.strip())
        if match:
            printed[match.group(1)] = float(match.group(2))
    return run, printed


def command(program, log_name, measure, netlist_kind):
    """A command bench's frame: its corner from signoff, its log, and one printed line a figure.

    measure(folder, header, netlist, level, log) returns (name, value) pairs; returns the exit status.
    """
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        level = float(os.environ["SIGNOFF_VCM"])
    except KeyError as missing:
        print(f"{program}: {missing.args[0]} is not set", file=sys.stderr)
        return 2

    try:
        with open(folder / log_name, "w") as log:
            print(f"figures from the model, fitted at this corner on {netlist_kind(netlist)}; "
                  "transistor_* figures from the same netlist", file=log)
            figures = measure(folder, header, netlist, level, log)
    except (RuntimeError, ValueError, OSError, raw.RawError) as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    print((folder / log_name).read_text(), end="")

    for name, value in figures:
        if not math.isfinite(value):
            print(f"{program}: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0
