import itertools
import math
import os
import pathlib
import re
import subprocess
import tomllib

MODELS = "libs.tech/ngspice/models/cornerMOSlv.lib"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
PROCESSES = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"}

# lines of an ngspice log that void a run
FATAL = re.compile(r"(?im)^.*\b(error|fatal|aborted|timestep too small|singular matrix|"
                   r"could not find a valid modelname|unable to find definition)\b.*$")


class Corner:
    def __init__(self, name, process, vdd, temp):
        if process not in PROCESSES:
            raise ValueError(f"corner {name}: no models for process {process!r}")
        self.name, self.process, self.vdd, self.temp = name, process, float(vdd), float(temp)

    @property
    def models(self):
        return PROCESSES[self.process]


def load_corners(path):
    try:
        data = tomllib.loads(pathlib.Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"{path}: {error}") from None
    corners = []
    for entry in data.get("corner", []):
        missing = {"name", "process", "vdd", "temp"} - set(entry)
        if missing:
            raise ValueError(f"{path}: corner {entry.get('name', '?')} lacks {sorted(missing)}")
        corners.append(Corner(entry["name"], entry["process"], entry["vdd"], entry["temp"]))
    if not corners:
        raise ValueError(f"{path}: no [[corner]] entries")
    return {corner.name: corner for corner in corners}


# what signoff sets for a bench command
SIGNOFF = ("CORNER", "PROCESS", "VDD", "TEMP", "HEADER", "NETLIST", "DIR")


def signoff_settings(option):
    """the settings of a bench run under signoff, by name; option names what replaces them by hand"""
    settings = {name: os.environ.get(f"SIGNOFF_{name}") for name in SIGNOFF}
    missing = [f"SIGNOFF_{name}" for name, value in settings.items() if not value]
    if missing:
        raise ValueError(f"give {option}, or run under signoff ({', '.join(missing)} not set)")
    return settings


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ValueError("PDK_ROOT is not set")
    kit = pathlib.Path(root) / "ihp-sg13g2"
    if not (kit / MODELS).is_file():
        raise ValueError(f"{kit / MODELS} is missing")
    return kit


def subckt_ports(netlist, cell):
    path = pathlib.Path(netlist)
    if not path.is_file():
        raise ValueError(f"{path}: netlist is missing")
    text = path.read_text()
    found = re.findall(rf"(?im)^\s*\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text)
    if len(found) != 1:
        raise ValueError(f"{path}: {len(found)} subcircuits named {cell}, expected one")
    body = re.search(rf"(?ims)^\s*\.subckt\s+{re.escape(cell)}\s[^\n]*\n(.*?)^\s*\.ends\b", text)
    if not body:
        raise ValueError(f"{path}: {cell} has no .ends")
    devices = re.findall(r"(?im)^\s*[xm]\S*\s.*\bsg13_(?:lv|hv)_[np]mos\b", body.group(1))
    if not devices:
        raise ValueError(f"{path}: {cell} holds no transistor")
    return found[0].split()


def inner_nodes(netlist, cell):
    """nodes of a flat subcircuit that are not its ports"""
    text = pathlib.Path(netlist).read_text()
    body = re.search(rf"(?ims)^\s*\.subckt\s+{re.escape(cell)}\s+([^\n]*)\n(.*?)^\s*\.ends", text)
    if not body:
        raise ValueError(f"{netlist}: no subcircuit {cell}")
    ports = {port.lower() for port in body.group(1).split()}
    nodes = set()
    for line in body.group(2).splitlines():
        fields = line.split()
        if not fields or fields[0][0] in "*+":
            continue
        kind = fields[0][0].lower()
        if kind in "xm":
            terminals = list(itertools.takewhile(lambda field: "=" not in field, fields[1:]))[:-1]
        elif kind in "cr":
            terminals = fields[1:3]
        else:
            raise ValueError(f"{netlist}: cannot read the element {fields[0]}")
        nodes.update(field.lower() for field in terminals)
    return sorted(nodes - ports)


def spiceinit(kit):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {kit / 'libs.tech/ngspice/osdi' / name}" for name in OSDI]
    return "\n".join(lines) + "\n"


def header(title, corner, netlist, kit):
    return [
        f"* {title}",
        f".lib {kit / MODELS} {corner.models}",
        f".include {pathlib.Path(netlist).resolve()}",
        f".temp {corner.temp:g}",
        ".option seed=1",
    ]


def version():
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    match = re.search(r"ngspice-(\d+)", result.stdout)
    if result.returncode != 0 or not match:
        raise ValueError("ngspice -v gave no version")
    return f"ngspice-{match.group(1)}"


def run(folder, name, lines, kit):
    """write NAME.sp into its own folder and run it with one thread"""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(kit))
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n.end\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.out").write_text(log)
    if result.returncode != 0:
        raise ValueError(f"{deck}: ngspice exited with {result.returncode}")
    fatal = FATAL.search(log)
    if fatal:
        raise ValueError(f"{deck}: ngspice says {fatal.group(0).strip()!r}")
    return log


def read_columns(path, names):
    """read a wrdata file written with wr_singlescale and wr_vecnames"""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: ngspice wrote no data")
    rows = path.read_text().splitlines()
    if not rows:
        raise ValueError(f"{path}: empty")
    heading = rows[0].split()
    if heading != ["time"] + list(names):
        raise ValueError(f"{path}: columns {heading}, expected {['time'] + list(names)}")
    columns = [[] for _ in heading]
    for number, row in enumerate(rows[1:], 2):
        fields = row.split()
        if len(fields) != len(heading):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(heading)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {row.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: not a number in {row.strip()!r}")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 3:
        raise ValueError(f"{path}: only {len(columns[0])} time points")
    if any(later <= earlier for earlier, later in zip(columns[0], columns[0][1:])):
        raise ValueError(f"{path}: time does not increase")
    return dict(zip(["time"] + list(names), columns))


def read_prints(log, names):
    """values of 'name = number' lines that ngspice printed"""
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", log)
        if len(found) != 1:
            raise ValueError(f"ngspice printed {name} {len(found)} times, expected once")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise ValueError(f"ngspice printed {name} = {found[0]!r}") from None
        if not math.isfinite(values[name]):
            raise ValueError(f"ngspice printed {name} = {found[0]!r}")
    return values
