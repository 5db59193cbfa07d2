import argparse
import concurrent.futures
import os
import re
import subprocess
from pathlib import Path

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 27, 85)
INPUTS = (-3, 0, 3)
DEVICES = ("M1", "M2", "M3", "M1C", "M2C", "P1", "P2", "PK1", "PK2", "P3", "P3K", "PR", "PRK", "PO", "POUT", "PQ", "NOS",
           "NST", "PU1", "PU2", "ND1", "ND2", "PC1", "PC2", "NC1", "NC2", "PUP", "NPR", "PUO", "NOB", "NT1", "NT2", "NTC",
           "NTE", "NTP", "NO1", "NO2", "NVB")
MODELS = {"n": "nfet_03v3_nvt", "l": "nfet_01v8_lvt", "p": "pfet_01v8_lvt"}


def header(process, temp):
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in (f"parameters_fet_{process}", "parameters_res_nom", "parameters_cap_nom", "models_global", "models_fet",
                 "models_bjt", "models_diodes", "models_resistors", "models_capacitors"):
        lines.append(f".include {kit}/continuous/{name}.spice")
    lines += [f".include {kit}/corners/{process}.spice", f".include {kit}/corners/{process}/specialized_cells.spice",
              f".include {kit}/rescap/res_typical__cap_typical.spice",
              f".include {kit}/rescap/res_typical__cap_typical__lin.spice",
              ".option gmin=1e-15", f".temp {temp}"]
    return "\n".join(lines)


def top_units(netlist):
    """The instance at the drain end of each listed device's first chain, with its model."""
    found = {}
    for match in re.finditer(r"^X(\w+)_0_(\d+) \S+ \S+ \S+ \S+ sky130_fd_pr__(\w+)", netlist, re.M):
        name, segment, model = match[1], int(match[2]), match[3]
        if name in DEVICES and segment >= found.get(name, (-1, ""))[0]:
            found[name] = (segment, model)
    return {name: f"@m.x1.x{name.lower()}_0_{segment}.msky130_fd_pr__{model}" for name, (segment, model) in found.items()}


def point(process, temp, vdd, netlist, nodesets, folder):
    units = top_units(netlist)
    saved = " ".join(f"{unit}[vds] {unit}[vdsat]" for unit in units.values())
    place = folder / f"{process}_{temp}"
    place.mkdir(parents=True, exist_ok=True)
    (place / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=spe\n")
    sweeps = []
    for sign, name in ((-1, "negative"), (1, "positive")):
        sweeps.append(f"dc iinput 0 {sign * 6e-6} {sign * 1e-6}\n"
                      f"let last = length(v(iin)) - 1\n"
                      + "".join(f"let value = {vector}[last]\necho {name}_{key} = $&value\n" for key, vector in
                                [("g1", "v(x1.g1)"), ("g2", "v(x1.g2)")]
                                + [(f"{device}_{part}", f"{unit}[{part}]") for device, unit in units.items()
                                   for part in ("vds", "vdsat")]))
    deck = "\n".join([
        "* gate window and headroom", header(process, temp), netlist, f"Vsupply vdd 0 {vdd}", "Vground vss 0 0",
        "Ibias vdd ib 2e-6", "Iinput vdd input 0", "Vinput input iin 0", "Voutput isq 0 0.1",
        "X1 vdd vss iin ib isq squarer", nodesets.replace("{vdd", f"{{{vdd}"), ".control", f"save all {saved}", "op",
        "".join(f"let value = {unit}[{part}]\necho zero_{device}_{part} = $&value\n" for device, unit in units.items()
                for part in ("vds", "vdsat")),
        *sweeps, ".endc", ".end"])
    (place / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=place, capture_output=True, text=True, timeout=600,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(place)})
    values = {match[1]: float(match[2]) for match in re.finditer(r"^(\w+) = (\S+)$", done.stdout, re.M)}
    wanted = [f"{name}_{device}_vds" for name in ("zero", "negative", "positive") for device in units]
    missing = [key for key in wanted if key not in values]
    if missing:
        raise SystemExit(f"{process} {temp}: ngspice gave no {missing[0]} (see {place}/run.sp)")
    return values, units


def main():
    parser = argparse.ArgumentParser(description="gate window and V_DS - V_DSsat of the squarer at 1.08 V")
    parser.add_argument("--netlist", default="build/cells/squarer.spice")
    parser.add_argument("--nodesets", default="benches/squarer_nodesets.spice")
    parser.add_argument("--folder", default="build/studies/gate_window")
    parser.add_argument("--vdd", type=float, default=1.08)
    parser.add_argument("-j", type=int, default=2)
    arguments = parser.parse_args()
    if not os.environ.get("PDK_ROOT"):
        raise SystemExit("PDK_ROOT is not set, so the kit's models can't be found")
    netlist = Path(arguments.netlist).read_text()
    nodesets = Path(arguments.nodesets).read_text()
    jobs = [(process, temp) for process in PROCESSES for temp in TEMPERATURES]
    with concurrent.futures.ThreadPoolExecutor(arguments.j) as pool:
        results = list(pool.map(lambda job: point(*job, arguments.vdd, netlist, nodesets, Path(arguments.folder)), jobs))

    # gate window
    print(f"{'point':10} {'g1 at +3 ib':>12} {'g2 at -3 ib':>12} {'g1 at -3 ib':>12} {'g2 at +3 ib':>12}")
    for (process, temp), (values, _) in zip(jobs, results):
        print(f"{process + ' ' + str(temp):10} {values['positive_g1']:12.3f} {values['negative_g2']:12.3f} "
              f"{values['negative_g1']:12.3f} {values['positive_g2']:12.3f}")

    # least margin of each device over the points and inputs
    print()
    print(f"{'device':8} {'least V_DS - V_DSsat':>22}  where")
    for device in DEVICES:
        worst = None
        for (process, temp), (values, units) in zip(jobs, results):
            if device not in units:
                continue
            for name in ("negative", "zero", "positive"):
                margin = abs(values[f"{name}_{device}_vds"]) - abs(values[f"{name}_{device}_vdsat"])
                if worst is None or margin < worst[0]:
                    worst = (margin, f"{process}, {temp} C, iin {name}")
        if worst is None:
            raise SystemExit(f"device {device} is not in {arguments.netlist}")
        print(f"{device:8} {worst[0]:22.3f}  {worst[1]}")


if __name__ == "__main__":
    main()
