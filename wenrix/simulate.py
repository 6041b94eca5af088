# ==============================================================================
# wenrix/simulate.py        project benches on a schematic in batch ngspice
# ==============================================================================

import math
import os
import re
import subprocess
from pathlib import Path

from wenrix import kits

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ERROR  = re.compile(r"^\s*error\b", re.I)

# One bench run loads the kit and solves in seconds. The limit only stops a
# hung simulator.
TIMEOUT = 600     # s

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class SimulationError(RuntimeError):
    pass


def deck(kit_name, corner, temp, vdd, params, netlist, bench, extra=None):
    """A bench deck on one corner: kit section, temperature, parameters and
    cells. The run's own parameters (extra) are written before the bench and
    again after it, as the sign-off does, so that they win over a default
    that the bench sets itself."""
    kit = kits.kit(kit_name)
    text = Path(bench).read_text()
    title, body = text.split("\n", 1)
    lines = [title, kit.section(corner), f".temp {temp:g}", f".param vdd={vdd!r}"]
    for name, value in {**params, **(extra or {})}.items():
        lines.append(f".param {name}={value!r}")
    lines += [netlist, body.rstrip()]
    if lines[-1].lower().endswith(".end"):
        lines[-1] = lines[-1][:-4].rstrip()
    lines += [f".param {name}={value!r}" for name, value in (extra or {}).items()]
    lines.append(".end")
    return "\n".join(lines)


def figures_of(output):
    """name = number lines of a bench's output; an error line or a repeated
    figure with another value is an error."""
    figures = {}
    for line in output.splitlines():
        if ERROR.match(line):
            raise SimulationError(line.strip())
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        name = match.group(1)
        if name in figures and figures[name] != value:
            raise SimulationError(f"{name} is printed twice, as {figures[name]:g} and {value:g}")
        if not math.isfinite(value):
            raise SimulationError(f"{name} = {match.group(2)} is not a finite number")
        figures[name] = value
    return figures


def run(text, folder, name="run", root=None):
    """Runs one deck in its own folder and returns its figures. The benches
    name the project's files as $ROOT/..., as the sign-off runs them."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / f"{name}.sp"
    path.write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1", ROOT=str(Path(root or Path.cwd()).resolve()))
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{path}: ngspice ran over {TIMEOUT} s") from None
    except OSError as error:
        raise SimulationError(f"cannot run ngspice: {error}") from None
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"{path}: ngspice exited with status {result.returncode}, "
                              f"see {folder / (name + '.log')}")
    return figures_of(result.stdout)
