import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

TERMINALS = {"drain": 0, "gate": 1, "source": 2, "body": 3}
MOS = re.compile(r"^sky130_fd_pr__([np]fet_\w+)$")
POINTS = (-3, 0, 3)
SUPPLY_MARGIN = 0.2


class LoopError(Exception):
    pass


@dataclass
class Loop:
    name: str
    net: str
    terminal: str
    kind: str = ""
    holds: str = ""


@dataclass
class Margins:
    phase_deg: float
    gain_db: float
    unity_hz: float


def read_loops(path):
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"loop table {path} does not exist")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise LoopError(f"{path}: not readable TOML ({error})") from None
    entries = table.get("loop")
    if not isinstance(entries, list) or not entries:
        raise LoopError(f"{path}: no [[loop]] is given")
    loops = []
    for entry in entries:
        unknown = set(entry) - {"name", "net", "terminal", "kind", "holds"}
        if unknown:
            raise LoopError(f"{path}: unknown keys {sorted(unknown)}")
        name, net, terminal = entry.get("name"), entry.get("net"), entry.get("terminal")
        if not isinstance(name, str) or not re.fullmatch(r"[a-z]\w*", name):
            raise LoopError(f"{path}: loop name {name!r} must be a lower-case word")
        if name in [loop.name for loop in loops]:
            raise LoopError(f"{path}: loop {name} is given twice")
        if not isinstance(net, str) or not re.fullmatch(r"\w+", net):
            raise LoopError(f"{path}: loop {name} needs the net it is cut at")
        if terminal not in TERMINALS:
            raise LoopError(f"{path}: loop {name}: terminal {terminal!r} is none of {', '.join(TERMINALS)}")
        loops.append(Loop(name, net, terminal, entry.get("kind", ""), entry.get("holds", "")))
    return loops


def _joined(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def cut(text, cell, loops):
    """The netlist with each loop cut at its terminals, fed by a 0 V source Vloop and a current source Iloop."""
    lines = _joined(text)
    starts = [index for index, line in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{re.escape(cell)}(\s|$)", line)]
    if len(starts) != 1:
        raise LoopError(f"the netlist holds {len(starts)} definitions of subcircuit {cell}")
    end = next((index for index in range(starts[0], len(lines)) if lines[index].lower().startswith(".ends")), None)
    if end is None:
        raise LoopError(f"subcircuit {cell} is not closed")
    nets = set()
    moved = {loop.name: 0 for loop in loops}
    for index in range(starts[0] + 1, end):
        words = lines[index].split()
        if not words or words[0][0] in "*.":
            continue
        plain = [word for word in words[1:] if "=" not in word]
        nets.update(plain[:-1] if words[0][0].lower() == "x" else plain[:2])
        model = MOS.match(plain[-1]) if words[0][0].lower() == "x" and len(plain) == 5 else None
        if not model:
            continue
        for loop in loops:
            position = TERMINALS[loop.terminal]
            if plain[position] != loop.net or loop.kind and model[1] != loop.kind:
                continue
            plain[position] = f"loop_{loop.name}"
            moved[loop.name] += 1
        lines[index] = " ".join([words[0], *plain, *[word for word in words[1:] if "=" in word]])
    for loop in loops:
        if loop.net not in nets:
            pieces = sorted(net for net in nets if net.startswith(f"{loop.net}__"))
            split = f"; it is split into {', '.join(pieces[:3])} by wire resistance" if pieces else ""
            raise LoopError(f"loop {loop.name}: subcircuit {cell} has no net {loop.net}{split}")
        if not moved[loop.name]:
            kind = f" of a {loop.kind}" if loop.kind else ""
            raise LoopError(f"loop {loop.name}: no {loop.terminal}{kind} lies on net {loop.net}")
    sources = []
    for loop in loops:
        sources += [f"Vloop_{loop.name} {loop.net} loop_{loop.name} dc 0 ac 0",
                    f"Iloop_{loop.name} 0 {loop.net} dc 0 ac 0"]
    return "\n".join(lines[:end] + sources + lines[end:]) + "\n"


def return_ratio(sensed, through):
    """Tian's return ratio from the voltage beyond the cut with 1 V in series, and the current through the cut with 1 A shunt."""
    # (Tv Ti - 1) / (Tv + Ti + 2) with Tv = -(sensed + 1) / sensed and Ti = (1 - through) / through, cleared of
    # fractions so that an ideal source on either side of the cut (sensed or through of 0) divides by nothing
    return (through - sensed - 1) / (sensed - through)


def _crossing(x, y, level, index):
    """Where y, linear in x, passes level between samples index and index + 1."""
    share = (level - y[index]) / (y[index + 1] - y[index])
    return x[index] + share * (x[index + 1] - x[index]), share


def margins(frequency, ratio):
    """Least phase margin over the unity-gain crossings and least gain margin over the -180 degree crossings."""
    frequency = np.asarray(frequency, dtype=float)
    ratio = np.asarray(ratio, dtype=complex)
    if frequency.ndim != 1 or len(frequency) < 3 or ratio.shape != frequency.shape:
        raise LoopError("the loop gain needs at least three frequencies, one value at each")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(ratio))) or np.any(ratio == 0):
        raise LoopError("the loop gain holds a value that is not a finite, non-zero number")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise LoopError("the frequencies must rise from above zero")
    gain = 20 * np.log10(np.abs(ratio))
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    # above the last point over -20 dB no unity crossing can lie and a gain margin exceeds 20 dB, so the phase
    # need not be followed there
    steps = np.abs(np.diff(phase))[:_followed(gain)]
    if len(steps) and steps.max() > 90:
        at = int(steps.argmax())
        raise LoopError(f"the phase moves by {steps[at]:.0f} degrees between {frequency[at]:.4g} Hz and "
                        f"{frequency[at + 1]:.4g} Hz, too far to follow; the sweep is too coarse there")
    # a negative return ratio at the lowest frequency is positive feedback, so its phase starts at -180, not +180
    phase -= 360 * math.floor((phase[0] + 270) / 360)
    if gain[-1] >= 0:
        raise LoopError(f"the loop gain is still {gain[-1]:.1f} dB at {frequency[-1]:.3g} Hz, the top of the sweep")
    logf = np.log10(frequency)

    phases, unity = [], math.nan
    for index in np.flatnonzero((gain[:-1] >= 0) & (gain[1:] < 0) | (gain[:-1] < 0) & (gain[1:] >= 0)):
        at, share = _crossing(logf, gain, 0.0, index)
        margin = 180 + phase[index] + share * (phase[index + 1] - phase[index])
        # a phase lead at a crossing marks a right-half-plane pole in the ratio, which a bode margin cannot judge, so
        # the lead itself is read as a negative phase margin
        if margin > 180:
            margin = 180 - margin
        phases.append(margin)
        if gain[index] >= 0 and math.isnan(unity):
            unity = 10 ** at
    phase_margin = min(phases, default=180.0)

    gains = []
    if phase[0] <= -90:
        gains.append(-gain[0])
    turns = np.floor((phase + 180) / 360)
    for index in np.flatnonzero(turns[:-1] != turns[1:]):
        level = 360 * max(turns[index], turns[index + 1]) - 180
        _, share = _crossing(logf, phase, level, index)
        gains.append(-(gain[index] + share * (gain[index + 1] - gain[index])))
    # with no phase crossing in the sweep, the margin is taken at its top, where the gain still falls
    gain_margin = min(gains, default=-gain[-1])
    return Margins(phase_margin, gain_margin, unity)


def _read_data(path, columns):
    if not path.is_file():
        raise LoopError(f"ngspice wrote no {path.name}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise LoopError(f"{path.name} is not a table of numbers ({error})") from None
    if data.shape[1] != columns or len(data) < 3:
        raise LoopError(f"{path.name} has {data.shape[1]} columns and {len(data)} rows, not {columns} columns and a sweep")
    return data


def _spice(deck, folder, name):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise LoopError("ngspice is not installed") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    trouble = [line for line in log.splitlines()
               if re.match(r"\s*(Error|ERROR|Fatal)\b|.*simulation\(s\) aborted|.*Timestep too small|Warning : Nodeset on non-existent", line)]
    if done.returncode or trouble:
        raise LoopError(f"ngspice failed in {name}.sp: {(trouble or [f'exit code {done.returncode}'])[0].strip()}")
    return log


def _inlined(path, seen=()):
    path = Path(path)
    if path in seen:
        raise LoopError(f"{path} includes itself")

    def include(match):
        other = path.parent / match[1]
        if not other.is_file():
            raise LoopError(f"{path}: the included file {match[1]} does not exist")
        return _inlined(other, (*seen, path))

    return re.sub(r"""(?im)^\.include\s+['"]?([^'"\s/][^'"\s]*)['"]?\s*$""", include, path.read_text())


def _split(deck):
    text = _inlined(deck)
    blocks = re.findall(r"(?ims)^\.control\s*$(.*?)^\.endc\s*$", text)
    if len(blocks) != 2:
        raise LoopError(f"{deck} needs two .control blocks, the operating points and the injections; it has {len(blocks)}")
    circuit = re.sub(r"(?ims)^\.control\s*$.*?^\.endc\s*$", "", text)
    circuit = re.sub(r"(?im)^\.end\s*$", "", circuit)
    title, _, body = circuit.partition("\n")
    return title, body.strip(), blocks


def _injected(folder, loops, tag):
    """{loop: (frequency, return ratio)} from the files that one injection run wrote."""
    found = {}
    for loop in loops:
        sensed = _read_data(folder / f"{loop}_voltage.txt", 3)
        through = _read_data(folder / f"{loop}_current.txt", 3)
        if sensed.shape != through.shape or np.any(sensed[:, 0] != through[:, 0]):
            raise LoopError(f"loop {loop}: the two injections were swept over different frequencies")
        found[loop] = (sensed[:, 0], return_ratio(sensed[:, 1] + 1j * sensed[:, 2], through[:, 1] + 1j * through[:, 2]))
        for path in (folder / f"{loop}_voltage.txt", folder / f"{loop}_current.txt"):
            path.rename(folder / f"{path.stem}_{tag}.txt")
    return found


def _followed(gain):
    """How many steps of the sweep matter: those up to the last point above -20 dB."""
    above = np.flatnonzero(gain > -20)
    return above[-1] if len(above) else 0


def coarse_band(frequency, ratio):
    """The frequencies between which the ratio moves by more than 20 degrees or 6 dB a step, or None."""
    gain = 20 * np.log10(np.abs(ratio))
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    steps = _followed(gain)
    jumps = np.flatnonzero((np.abs(np.diff(phase)) > 20) | (np.abs(np.diff(gain)) > 6))
    jumps = jumps[jumps < steps]
    return (frequency[jumps[0]], frequency[jumps[-1] + 1]) if len(jumps) else None


def run(deck, loops, cell, named, folder, header, netlist):
    """Both stages of the loop deck in folder; returns {loop: {point: Margins}}."""
    folder = Path(folder)
    if named not in [loop.name for loop in loops]:
        raise LoopError(f"the named loop {named} is not in the loop table")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise LoopError(f"{path} does not exist")
    (folder / "cut.spice").write_text(cut(Path(netlist).read_text(), cell, loops))
    title, circuit, (operating, injections) = _split(deck)
    top = f"{title}\n.include {Path(header).resolve()}\n.include cut.spice\n"
    instance = re.search(rf"(?im)^(x\S*)\s[^\n]*\s{re.escape(cell)}\s*$", circuit)
    if not instance:
        raise LoopError(f"{deck} places no instance of {cell}")

    # the operating points come from the netlist as it is, since the cut's sources change the matrix's order and with
    # it where gmin stepping lands; on the cut netlist it reached states far outside the supplies at -40 C, 1.32 V
    _spice(f"{title}\n.include {Path(header).resolve()}\n.include {Path(netlist).resolve()}\n{circuit}\n"
           f".param point=0\n.control\n{operating}\n.endc\n.end\n", folder, "operating")
    # the deck's own nodesets would fight the settled ones, so only these are kept
    plain = re.sub(r"(?im)^\.nodeset\b.*$", "", circuit)
    results = {loop.name: {} for loop in loops}
    for point in POINTS:
        saved = folder / f"operating_{_label(point)}.txt"
        if not saved.is_file():
            raise LoopError(f"the operating-point stage wrote no {saved.name}")
        voltages = check_operating(saved.read_text(), saved.name)
        nodesets = re.sub(r"(?m)^\.ic\b", ".nodeset", saved.read_text())
        for loop in loops:
            sensed = f"{instance[1].lower()}.{loop.net.lower()}"
            if sensed not in voltages:
                raise LoopError(f"{saved.name} gives no voltage for {sensed}, the net of loop {loop.name}")
            nodesets += f".nodeset v({instance[1].lower()}.loop_{loop.name}) = {voltages[sensed]!r}\n"

        def inject(names, sweep, tag):
            settings = f"set loops = ( {' '.join(names)} )\n" + (f"set sweep = ( {sweep} )\n" if sweep else "")
            _spice(f"{top}{plain}\n.param point={point}\n{nodesets}\n.control\n{settings}.endc\n"
                   f".control\n{injections}\n.endc\n.end\n", folder, f"injection_{tag}")
            return _injected(folder, names, tag)

        swept = inject([loop.name for loop in loops], "", _label(point))
        # where a resonance moves the ratio too fast for the sweep, the band is swept again 16, 160 and 1600 times finer
        for density in (400, 4000, 40000):
            bands = {name: band for name, data in swept.items() if (band := coarse_band(*data))}
            if not bands:
                break
            low, high = min(band[0] for band in bands.values()), max(band[1] for band in bands.values())
            # a narrow band still gets 20 points
            count = max(density, math.ceil(20 / math.log10(high / low)))
            finer = inject(sorted(bands), f"dec {count} {low:.9g} {high:.9g}", f"{_label(point)}_{density}")
            for name, (frequency, ratio) in finer.items():
                merged = np.concatenate([swept[name][0], frequency]), np.concatenate([swept[name][1], ratio])
                order = np.unique(merged[0], return_index=True)[1]
                swept[name] = merged[0][order], merged[1][order]
        for name, (frequency, ratio) in swept.items():
            try:
                results[name][point] = margins(frequency, ratio)
            except LoopError as error:
                raise LoopError(f"loop {name} at iin = {point} ib: {error}") from None
    return results


def check_operating(text, name):
    """The node voltages of an operating point, refused where a node lies outside the supplies, which only a failed
    dc solution gives."""
    voltages = {}
    for line in text.splitlines():
        if not line.startswith(".ic"):
            continue
        match = re.fullmatch(r"\.ic\s+v\(([^)\s]+)\)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*", line)
        if not match:
            raise LoopError(f"{name} has a line that is not a node voltage: {line.strip()!r}")
        voltages[match[1]] = float(match[2])
    if "vdd" not in voltages or "vss" not in voltages:
        raise LoopError(f"{name} gives no voltage for vdd and vss")
    low, high = voltages["vss"] - SUPPLY_MARGIN, voltages["vdd"] + SUPPLY_MARGIN
    outside = {node: value for node, value in voltages.items() if not low <= value <= high}
    if outside:
        node, value = max(outside.items(), key=lambda item: max(low - item[1], item[1] - high))
        raise LoopError(f"{name} holds v({node}) = {value:.6g} V, more than {SUPPLY_MARGIN} V outside the supplies, "
                        f"and {len(outside)} nodes in all; the dc solution is not valid")
    return voltages


def _label(point):
    return {-3: "negative", 0: "zero", 3: "positive"}[point]


def report(results, named):
    lines = []
    for name, points in results.items():
        lines.append(f"phase_margin_{name}_deg = {min(m.phase_deg for m in points.values()):.4g}")
        lines.append(f"gain_margin_{name}_db = {min(m.gain_db for m in points.values()):.4g}")
    every = [m for points in results.values() for m in points.values()]
    lines.append(f"phase_margin_deg = {min(m.phase_deg for m in every):.4g}")
    lines.append(f"gain_margin_db = {min(m.gain_db for m in every):.4g}")
    unity = results[named][0].unity_hz
    if math.isnan(unity):
        raise LoopError(f"loop {named} has no unity-gain crossing at iin = 0, so its unity-gain frequency is undefined")
    lines.append(f"unity_gain_hz = {unity:.6g}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m laidgauss.loop")
    parser.add_argument("deck")
    parser.add_argument("loops")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--named", required=True, help="the loop whose unity-gain frequency at iin = 0 is printed")
    arguments = parser.parse_args(argv)
    try:
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
        if missing:
            raise LoopError(f"{', '.join(missing)} is not set; signoff sets them for a command bench")
        results = run(arguments.deck, read_loops(arguments.loops), arguments.cell, arguments.named,
                      os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        print(report(results, arguments.named))
    except LoopError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
