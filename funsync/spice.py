import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
STD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# ngspice writes these for a run that went wrong, even when it exits with 0
FATAL = re.compile(r"^(Error|ERROR)\b|simulation\(s\) aborted|Timestep too small|doAnalyses: TRAN", re.M)


# CPU seconds of each run_deck call, by run name
CPU_SECONDS = {}


class SimulationError(RuntimeError):
    pass


class Corner:
    """The corner that signoff hands to a command bench."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
                   if not environ.get(name)]
        if missing:
            raise SimulationError("not started by signoff: " + ", ".join(missing) + " unset")
        self.header = environ["SIGNOFF_HEADER"]
        self.netlist = environ["SIGNOFF_NETLIST"]
        self.directory = pathlib.Path(environ["SIGNOFF_DIR"])
        self.name = environ["SIGNOFF_CORNER"]
        self.vdd = float(environ["SIGNOFF_VDD"])
        pdk = environ.get("PDK_ROOT", "/opt/pdk")
        self.std_cells = pathlib.Path(pdk) / STD_CELLS
        if not self.std_cells.is_file():
            raise SimulationError(f"kit standard cells not found at {self.std_cells}")

    def includes(self):
        return "\n".join([
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {self.std_cells}",
            f".include {ROOT / 'circuits' / 'funsync_top.sp'}",
        ])


def run_deck(corner, name, text, outputs=()):
    """Run one deck in its own folder and return that folder."""
    folder = corner.directory / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "deck.sp"
    deck.write_text(text)
    log = folder / "run.log"
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
        # wait4 gives this run's own CPU time, also when several runs go side by side
        _, status, usage = os.wait4(process.pid, 0)
    returncode = process.returncode = os.waitstatus_to_exitcode(status)
    CPU_SECONDS[name] = usage.ru_utime + usage.ru_stime
    output = log.read_text(errors="replace")
    fatal = FATAL.search(output)
    if returncode != 0 or fatal:
        reason = fatal.group(0) if fatal else f"exit code {returncode}"
        raise SimulationError(f"{name}: ngspice failed ({reason}); see {log}")
    for file_name in outputs:
        if not (folder / file_name).is_file():
            raise SimulationError(f"{name}: ngspice wrote no {file_name}; see {log}")
    return folder


def echoed(folder, key):
    """Values that a deck printed as `key = number` lines, in order."""
    pattern = re.compile(rf"^{re.escape(key)}\s*=\s*(\S+)", re.M)
    values = []
    for match in pattern.finditer((folder / "run.log").read_text(errors="replace")):
        try:
            values.append(float(match.group(1)))
        except ValueError as error:
            raise SimulationError(f"{folder}: {key} printed as {match.group(1)!r}") from error
    if not values:
        raise SimulationError(f"{folder}: the deck printed no {key}")
    return values


def bus(name, width):
    return [f"{name}{bit}" for bit in range(width - 1, -1, -1)]


TRIM = bus("TRIM", 3)


def trim_reset(source=None):
    """TRIM code of a full start, read from funsync_logic's TRIM_RESET parameter."""
    source = pathlib.Path(source or ROOT / "rtl" / "funsync_logic.sv")
    found = re.findall(r"parameter\s+logic\s+\[2:0\]\s+TRIM_RESET\s*=\s*3'd([0-7])\b", source.read_text())
    if len(found) != 1:
        raise SimulationError(f"{source}: {len(found)} TRIM_RESET parameters of the form 3'dN, one expected")
    return int(found[0])


def trim_drivers(code, supply="vddd"):
    """TRIM pins driven with code through kit inverters, as the logic drives them."""
    lines = []
    for node in TRIM:
        bit = (code >> int(node[4:])) & 1
        level = "0" if bit else "{vdd}"
        lines.append(f"V{node.lower()}_in {node.lower()}_in 0 dc {level}")
        lines.append(f"X{node.lower()}_drive {node.lower()}_in 0 0 {supply} {supply} {node.lower()} sky130_fd_sc_hd__inv_2")
    return lines


def trim_alters(code, vdd):
    """ngspice alter lines that set the trim_drivers sources to code."""
    return [f"alter @v{node.lower()}_in[dc] = {0.0 if (code >> int(node[4:])) & 1 else vdd}" for node in TRIM]


BIAS = "Xbias bias_en trim2 trim1 trim0 vbn vbp vdda 0 bias"

