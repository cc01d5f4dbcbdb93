import argparse
import math
import os
import pathlib
import re
import subprocess
import sys
from fractions import Fraction

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "block" / "pin_access.tcl"
OUT = ROOT / "build" / "pin_access"
TRACK_SETS = ("platform", "tech_lef")
ORIENTS = (("N", "N"), ("N", "FN"), ("FS", "FS"), ("FS", "S"))
ARRANGEMENTS = {"abutted": 0, "apart": 4}

# pin layers and the layer above their access vias
ACCESS_LAYERS = ("Metal1", "Metal2", "Metal3")
# rows between placed rows, so that no two rows share a rail; prime to the row phases
ROW_STRIDE = 3
GROUP_ROWS = 64
# an OpenROAD run that takes longer has hung
TIMEOUT = 900
END = "pin_access: end"
STOPPED = "pin_access: stopped by"

UNIT = Fraction(1, 1000)


def micron(text):
    return Fraction(text).limit_denominator(1000)


def lef_size(path, name=None):
    """size in um of a LEF macro (or of the site of that name), from its SIZE line"""
    text = pathlib.Path(path).read_text()
    keyword = "SITE" if name else "MACRO"
    subject = re.escape(name) if name else r"(\S+)"
    pattern = rf"(?ms)^{keyword}\s+{subject}\s*$(.*?)^END\s+"
    block = re.search(pattern, text)
    if not block:
        raise ValueError(f"{path}: no {keyword} {name or ''}".rstrip())
    body = block.group(block.lastindex)
    size = re.search(r"(?m)^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", body)
    if not size:
        raise ValueError(f"{path}: {keyword} without SIZE")
    macro = name or block.group(1)
    return macro, micron(size.group(1)), micron(size.group(2))


def read_tracks(path):
    """x and y pitch of each layer of a make_tracks script"""
    tracks = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        if words[0] != "make_tracks" or len(words) < 2:
            raise ValueError(f"{path}:{number}: not a make_tracks line: {line}")
        options = dict(zip(words[2::2], words[3::2]))
        try:
            tracks[words[1]] = (micron(options["-x_pitch"]), micron(options["-y_pitch"]))
        except (KeyError, ValueError, ZeroDivisionError):
            raise ValueError(f"{path}:{number}: no x and y pitch: {line}") from None
    return tracks


def tech_pitches(path):
    """pitch of each routing layer of the tech LEF, which make_tracks takes for x and y alike"""
    text = pathlib.Path(path).read_text()
    pitches = {}
    for name, body in re.findall(r"(?ms)^LAYER\s+(\S+)\s*$(.*?)^END\s+\1\s*$", text):
        if not re.search(r"(?m)^\s*TYPE\s+ROUTING\s*;", body):
            continue
        pitch = re.search(r"(?m)^\s*PITCH\s+([\d.]+)(?:\s+([\d.]+))?\s*;", body)
        if not pitch:
            raise ValueError(f"{path}: routing layer {name} has no PITCH")
        x = micron(pitch.group(1))
        pitches[name] = (x, micron(pitch.group(2)) if pitch.group(2) else x)
    return pitches


def period(step, pitch):
    """how many track offsets a placement grid of step meets on tracks of pitch"""
    if pitch <= 0 or step <= 0:
        raise ValueError("pitch and placement step must be positive")
    return (Fraction(step) / Fraction(pitch)).denominator


def phase_counts(track_sets, site, row, layers=ACCESS_LAYERS):
    """x and y phase counts that cover every track set on the access layers"""
    x_count = y_count = 1
    for name, tracks in track_sets.items():
        for layer in layers:
            if layer not in tracks:
                raise ValueError(f"tracks {name}: no {layer}")
            x_pitch, y_pitch = tracks[layer]
            x_count = math.lcm(x_count, period(site, x_pitch))
            y_count = math.lcm(y_count, period(row, y_pitch))
    return x_count, y_count


def stride(width_sites, gap, x_count):
    """sites from one copy to the next: at least the width and gap, and prime to the x phase count"""
    step = width_sites + gap
    while math.gcd(step, x_count) != 1:
        step += 1
    return step


def plan(cells, site, row, x_count, y_count):
    """every placement: cell, arrangement, row and instance orientation, x and y in um"""
    if ROW_STRIDE * (y_count - 1) >= GROUP_ROWS or math.gcd(ROW_STRIDE, y_count) != 1:
        raise ValueError("row stride does not give every row phase inside a group")
    placements = []
    rows = []
    group = 0
    for cell, width in cells:
        sites = width / site
        if sites.denominator != 1:
            raise ValueError(f"{cell}: width {float(width)} um is not a whole number of sites")
        for arrangement, gap in ARRANGEMENTS.items():
            step = stride(int(sites), gap, x_count)
            for row_orient, orient in ORIENTS:
                for index in range(y_count):
                    row_index = group * GROUP_ROWS + ROW_STRIDE * index
                    y = row_index * row
                    rows.append((f"row{len(rows)}", y, row_orient, x_count * step + 2))
                    for copy in range(x_count):
                        x = (1 + copy * step) * site
                        placements.append({
                            "name": f"u{len(placements)}", "cell": cell, "arrangement": arrangement,
                            "orient": orient, "x": x, "y": y})
                group += 1
    return placements, rows


def def_text(placements, rows, pins, site, row):
    """a DEF of the placements, each signal pin on a net of its own"""
    scale = 1 / UNIT

    def dbu(value):
        number = value * scale
        if number.denominator != 1:
            raise ValueError(f"{float(value)} um is off the 1 nm grid")
        return int(number)

    width = max(count for *_, count in rows) * site
    height = max(y for _, y, _, _ in rows) + 2 * row
    lines = ["VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', "DESIGN pin_access ;",
             f"UNITS DISTANCE MICRONS {int(scale)} ;",
             f"DIEAREA ( 0 0 ) ( {dbu(width)} {dbu(height)} ) ;"]
    for name, y, orient, count in rows:
        lines.append(f"ROW {name} CoreSite 0 {dbu(y)} {orient} DO {count} BY 1 STEP {dbu(site)} 0 ;")
    lines.append(f"COMPONENTS {len(placements)} ;")
    for place in placements:
        lines.append(f"- {place['name']} {place['cell']} + PLACED ( {dbu(place['x'])} {dbu(place['y'])} ) "
                     f"{place['orient']} ;")
    lines.append("END COMPONENTS")
    nets = [(place["name"], pin) for place in placements for pin in pins[place["cell"]]]
    lines.append(f"NETS {len(nets)} ;")
    for instance, pin in nets:
        lines.append(f"- {instance}_{pin} ( {instance} {pin} ) ;")
    lines += ["END NETS", "END DESIGN"]
    return "\n".join(lines) + "\n"


def row_cells(folder):
    """every macro of CLASS CORE among the LEF files of a folder"""
    cells = []
    for path in sorted(pathlib.Path(folder).glob("*.lef")):
        if re.search(r"(?m)^\s*CLASS\s+CORE\s*;", path.read_text()):
            cells.append(path.stem)
    return cells


def signal_pins(path):
    text = pathlib.Path(path).read_text()
    pins = []
    for name, body in re.findall(r"(?ms)^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", text):
        use = re.search(r"(?m)^\s*USE\s+(\S+)\s*;", body)
        if not use or use.group(1) in ("SIGNAL", "CLOCK"):
            pins.append(name)
    if not pins:
        raise ValueError(f"{path}: no signal pin")
    return pins


def judge(log, placements):
    """failures found in an OpenROAD log, by instance, and the reasons why the log is not a whole run"""
    by_name = {place["name"]: place for place in placements}
    failures = []
    seen = set()
    lines = log.splitlines()
    for number, line in enumerate(lines):
        code = re.search(r"\[(ERROR|WARNING) DRT-(0073|0087|0085)\]", line)
        if code:
            named = (re.search(r"No access point for (\S+?)/(\S+)", line) or
                     re.search(r"unique instance (\S+),", line))
            cluster = []
            if named:
                instance = named.group(1)
            else:
                # DRT-0085 lists the instances of the failing row cluster on the lines below it
                for following in lines[number + 1:]:
                    if not following.strip() or following.lstrip().startswith(("[", "pin_access:", "Error")):
                        break
                    cluster.append(following.split()[0])
                if not cluster:
                    raise ValueError(f"DRT-{code.group(2)} names no instance: {line}")
                instance = cluster[0]
            for name in cluster or [instance]:
                if name not in by_name:
                    raise ValueError(f"DRT-{code.group(2)} names {name}, which was not placed")
            pin = named.group(2) if named and named.lastindex == 2 else ""
            key = (instance, code.group(2), pin)
            if key not in seen:
                seen.add(key)
                label = f"DRT-{code.group(2)}" + (f" pin {pin}" if pin else "")
                if len(cluster) > 1:
                    label += f" (row cluster of {len(cluster)})"
                failures.append((label, by_name[instance]))
        elif re.search(r"\[ERROR ", line) or line.startswith("Error:"):
            failures.append((line.strip(), None))

    unique = re.findall(r"Number of unique instances = (\d+)\.", log)
    complete = re.findall(r"Complete (\d+) unique inst patterns\.", log)
    problems = []
    if END not in log:
        problems.append("the run did not reach its end")
    problems += [line.strip() for line in lines if line.startswith(STOPPED)]
    if len(unique) != 1:
        problems.append("no count of unique instances")
    elif not complete or complete[-1] != unique[0]:
        done = complete[-1] if complete else "none"
        problems.append(f"access patterns of {done} of {unique[0]} unique instances")
    if not re.search(r"Complete \d+ pins\.", log):
        problems.append("no pins were analysed")
    return failures, problems


def describe(place, tracks):
    """placement of a failing instance against the platform-style tracks of Metal2 (x) and Metal1 (y)"""
    x_pitch = tracks["Metal2"][0]
    y_pitch = tracks["Metal1"][1]
    return (f"{place['cell']} {place['arrangement']} {place['orient']} at ({float(place['x']):.2f}, "
            f"{float(place['y']):.2f}) um, x {float(place['x'] % x_pitch):.2f} mod {float(x_pitch):.2f}, "
            f"y {float(place['y'] % y_pitch):.2f} mod {float(y_pitch):.2f}")


def run(tracks_file, tech_lef, stdcell_lef, cell_lefs, folder, placements, rows, pins, site, row,
        openroad="openroad", threads=4, timeout=TIMEOUT):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "placements.def").write_text(def_text(placements, rows, pins, site, row))
    env = dict(os.environ, PA_TECH_LEF=str(tech_lef), PA_STDCELL_LEF=str(stdcell_lef),
               PA_CELL_LEFS=" ".join(str(path) for path in cell_lefs), PA_DEF=str(folder / "placements.def"),
               PA_TRACKS=str(tracks_file or ""), PA_THREADS=str(threads))
    log_path = folder / "openroad.txt"
    try:
        result = subprocess.run([openroad, "-no_init", "-no_splash", "-exit", str(SCRIPT)], env=env,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=timeout)
        log = result.stdout
        code = result.returncode
    except subprocess.TimeoutExpired as stopped:
        log = (stopped.stdout or b"").decode() if isinstance(stopped.stdout, bytes) else (stopped.stdout or "")
        log += f"\npin_access: stopped after {timeout} s\n"
        code = None
    except FileNotFoundError:
        raise ValueError(f"no {openroad} to run") from None
    log_path.write_text(log)
    failures, problems = judge(log, placements)
    if code != 0:
        problems.append(f"openroad ended with {'a time-out' if code is None else f'code {code}'}")
    return failures, problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="pin access of the row cells at every phase of the tracks")
    parser.add_argument("--lef-dir", default=str(ROOT / "lef"))
    parser.add_argument("--cells", nargs="+", help="row cells to place, by default every CLASS CORE LEF of --lef-dir")
    parser.add_argument("--tracks", nargs="+", default=list(TRACK_SETS), choices=TRACK_SETS)
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--openroad", default="openroad")
    parser.add_argument("--threads", type=int, default=4)
    parser.add_argument("--timeout", type=int, default=TIMEOUT)
    args = parser.parse_args(argv)

    flow = os.environ.get("FLOW_HOME")
    if not flow:
        print("FLOW_HOME must name the OpenROAD-flow-scripts flow folder", file=sys.stderr)
        return 2
    platform = pathlib.Path(flow) / "platforms" / "ihp-sg13g2"
    tech_lef = platform / "lef" / "sg13g2_tech.lef"
    stdcell_lef = platform / "lef" / "sg13g2_stdcell.lef"
    track_files = {"platform": platform / "make_tracks.tcl", "tech_lef": None}

    try:
        for path in (tech_lef, stdcell_lef, track_files["platform"]):
            if not path.is_file():
                raise ValueError(f"missing {path}")
        _, site, row = lef_size(stdcell_lef, "CoreSite")
        every = {"platform": read_tracks(track_files["platform"]), "tech_lef": tech_pitches(tech_lef)}
        track_sets = {name: every[name] for name in args.tracks}
        x_count, y_count = phase_counts(track_sets, site, row)

        cells, pins, lefs = [], {}, []
        names = args.cells or row_cells(args.lef_dir)
        if not names:
            raise ValueError(f"no row cell in {args.lef_dir}")
        for cell in names:
            path = pathlib.Path(args.lef_dir) / f"{cell}.lef"
            if not path.is_file():
                raise ValueError(f"missing LEF {path}")
            name, width, height = lef_size(path)
            if name != cell or height != row:
                raise ValueError(f"{path}: macro {name} of height {float(height)} um is not the row cell {cell}")
            cells.append((cell, width))
            pins[cell] = signal_pins(path)
            lefs.append(path)
        placements, rows = plan(cells, site, row, x_count, y_count)
    except ValueError as error:
        print(f"pin access: {error}", file=sys.stderr)
        return 1

    print(f"pin access: {len(placements)} placements of {len(cells)} cells, {x_count} x phases, {y_count} row phases, "
          f"{len(ORIENTS)} orientations, {len(ARRANGEMENTS)} arrangements")
    failed = False
    report = []
    for name in args.tracks:
        try:
            failures, problems = run(track_files[name], tech_lef, stdcell_lef, lefs, pathlib.Path(args.out) / name,
                                     placements, rows, pins, site, row, args.openroad, args.threads, args.timeout)
        except ValueError as error:
            failures, problems = [], [str(error)]
        for code, place in failures:
            line = f"{name}: {code} " + (describe(place, every['platform']) if place else "")
            report.append(line.rstrip())
        report += [f"{name}: {problem}" for problem in problems]
        verdict = "fail" if failures or problems else "pass"
        failed |= verdict == "fail"
        report.append(f"{name}: {verdict}, {len(failures)} failures")
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "report.txt").write_text("\n".join(report) + "\n")
    print("\n".join(report))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
