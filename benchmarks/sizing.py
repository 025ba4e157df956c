import argparse
import concurrent.futures
import filecmp
import multiprocessing
import subprocess
import sys
import tempfile
import time
import tomllib
from pathlib import Path

from sail_sizer import check, gmid, kit, ota, spice

ROOT = kit.ROOT


def committed_choices(path):
    """The choice of each cell of a sizing file, as the search would hand it to a worker."""
    data = tomllib.loads(Path(path).read_text())
    return {cell: ota.Choice(**data[cell]["choice"], pmos_boost=sized.pmos_boost, topology=sized.topology)
            for cell, sized in ota.read_design(path).items()}


def one_candidate(target, choice, bias, folder):
    start = time.perf_counter()
    design, _, _ = ota.candidate(target, choice, bias, folder)
    if design is None:
        raise SystemExit(f"{target.cell}: the committed choice could not be designed")
    return time.perf_counter() - start


def candidate_times(folder, repeats):
    """Seconds of one candidate at every corner, each repeat in a fresh process forked after the tables are read.

    A fresh process starts with empty caches, as a worker of the sizing does.
    """
    targets = ota.targets()
    choices = committed_choices(ROOT / "design" / "ota.toml")
    tables = ota.Tables(folder)
    tables.prepare()
    ota.WORKER_TABLES[tables.folder] = tables
    context = multiprocessing.get_context("fork")
    times = {}
    for cell in ("ota1", "ota2"):
        # the first OTA's design is made here only after its own runs, whose processes would otherwise inherit it
        bias = None if cell == "ota1" else ota.design_for(targets["ota1"], choices["ota1"], tables)
        runs = []
        for _ in range(repeats):
            with concurrent.futures.ProcessPoolExecutor(max_workers=1, mp_context=context) as pool:
                runs.append(pool.submit(one_candidate, targets[cell], choices[cell], bias, folder).result())
        times[cell] = min(runs)
        print(f"candidate {cell}: {min(runs):.3f} s best, {max(runs):.3f} s worst of {repeats}, one core", flush=True)
    return times


def ngspice_time():
    """Seconds of ota_ac at every corner on the committed sizing, one run after another on one core."""
    files = [ROOT / "build" / "netlists" / f"{cell}.spice" for cell in ("ota1", "ota2")]
    bias = ROOT / "design" / "ota_bias.spice"
    with tempfile.TemporaryDirectory() as folder:
        start = time.perf_counter()
        for name, corner in kit.corners().items():
            spice.run(check.deck(corner, files, bias), Path(folder) / name)
        elapsed = time.perf_counter() - start
    print(f"ota_ac, both OTAs at {len(kit.corners())} corners: {elapsed:.2f} s, one core", flush=True)
    return elapsed


def sizing_time(folder, workers):
    """Seconds of `sail-sizer size` with the tables' reading, and whether it wrote the committed sizing."""
    with tempfile.TemporaryDirectory() as out:
        command = [sys.executable, "-m", "sail_sizer", "size", "--tables", str(folder), "--out", out,
                   "--workers", str(workers)]
        start = time.perf_counter()
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        elapsed = time.perf_counter() - start
        if done.returncode:
            raise SystemExit(f"sail-sizer size failed: {done.stderr.strip()}")
        same = all(filecmp.cmp(Path(out) / name, ROOT / "design" / name, shallow=False)
                   for name in ("ota.toml", "ota_bias.spice"))
    print(f"sizing with {workers} workers: {elapsed:.1f} s, "
          f"{'equal to' if same else 'NOT equal to'} the committed sizing", flush=True)
    return elapsed


def main():
    parser = argparse.ArgumentParser(description="time of the OTA sizing against ngspice")
    parser.add_argument("--tables", default=str(gmid.FOLDER), help="gm/ID tables (default: %(default)s)")
    parser.add_argument("--repeats", type=int, default=3, help="runs of each candidate (default: %(default)s)")
    parser.add_argument("--workers", type=int, nargs="*", default=[1, 4, 8],
                        help="worker counts of the whole sizing (default: %(default)s)")
    args = parser.parse_args()

    times = candidate_times(args.tables, args.repeats)
    simulated = ngspice_time()
    both = times["ota1"] + times["ota2"]
    print(f"ota_ac over one candidate of each OTA: {simulated / both:.1f}", flush=True)
    for workers in args.workers:
        sizing_time(args.tables, workers)


if __name__ == "__main__":
    main()
