import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

RUNS = Path("build/signoff/gauss/spec/transfer")
INIT = Path("build/signoff/gauss/spice/.spiceinit")


def rerun(point, mode, folder):
    source = RUNS / point
    place = folder / f"{point}_{mode}"
    shutil.rmtree(place, ignore_errors=True)
    place.mkdir(parents=True)
    for name in ("cells.spice", "run.sp"):
        shutil.copy(source / name, place)
    lines = [line for line in INIT.read_text().splitlines() if not line.startswith("set ngbehavior")]
    (place / ".spiceinit").write_text("\n".join(lines + [f"set ngbehavior={mode}"]) + "\n")
    start = time.monotonic()
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=place, capture_output=True, text=True, timeout=1800,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(place)})
    seconds = time.monotonic() - start
    log = done.stdout + done.stderr
    (place / "run.log").write_text(log)
    found = re.search(r"^error_pct\s*=\s*(\S+)", done.stdout, re.M)
    errors = len(re.findall(r"(?m)^\s*Error\b", log))
    stepping = len(re.findall(r"Starting dynamic gmin stepping", log))
    return point, mode, float(found[1]) if found else float("nan"), seconds, errors, stepping


def main():
    parser = argparse.ArgumentParser(description="rerun the transfer decks of the last sign-off run in other compatibility modes")
    parser.add_argument("points", nargs="+", help="patterns of run folders under build/signoff/gauss/spec/transfer")
    parser.add_argument("--modes", default="hsa spe")
    parser.add_argument("--folder", default="build/studies/compatibility_mode")
    parser.add_argument("-j", type=int, default=2)
    arguments = parser.parse_args()
    points = [point for point in sorted(os.listdir(RUNS)) if any(re.fullmatch(pattern, point) for pattern in arguments.points)]
    jobs = [(point, mode, Path(arguments.folder)) for point in points for mode in arguments.modes.split()]
    print(f"{'point':32} {'mode':4} {'error_pct':>10} {'seconds':>8} {'errors':>6} {'gmin steps':>10}")
    with concurrent.futures.ThreadPoolExecutor(arguments.j) as pool:
        for point, mode, error, seconds, errors, stepping in pool.map(lambda job: rerun(*job), jobs):
            print(f"{point:32} {mode:4} {error:10.5f} {seconds:8.1f} {errors:6} {stepping:10}")


if __name__ == "__main__":
    main()
