import argparse
import time
from pathlib import Path

import numpy as np

from sail_sizer import gmid, kit, spice


def sweep_times(folder, workers):
    # sweep() prints the wall time of each corner
    print(f"sweep into {folder}, {workers} workers")
    start = time.perf_counter()
    for name in kit.corners():
        gmid.sweep([name], folder, workers)
    print(f"all corners: {time.perf_counter() - start:.1f} s")


def random_points(table, count, rng):
    l = np.exp(rng.uniform(np.log(table.lengths[0]), np.log(table.lengths[-1]), count))
    vgs = rng.uniform(0.3, 1.1, count)
    vds = rng.uniform(0.1, 1.2, count)
    vsb = rng.uniform(0.0, table.vsb_axis[-1], count)
    finger = rng.choice(table.finger_widths, count)
    return l, vgs, vds, vsb, finger


def rate(call, repeats, points):
    start = time.perf_counter()
    for index in range(repeats):
        call(index)
    return repeats * points / (time.perf_counter() - start)


def lookup_rates(folder, scalars, vector):
    table = gmid.load("nmos", "tt", folder)
    rng = np.random.default_rng(1)
    l, vgs, vds, vsb, finger = random_points(table, scalars, rng)
    gm_id = rng.uniform(8, 20, scalars)
    print(f"look-up rate, {scalars} scalar calls and 5 calls of {vector} points")
    scalar = rate(lambda i: table.lookup("gm_id", l[i], vgs[i], vds[i], vsb[i], finger=finger[i]), scalars, 1)
    sizing = rate(lambda i: table.size(1e-5, gm_id[i], l[i], vds[i], vsb[i], finger=finger[i]), scalars, 1)

    # a vectorised call takes one finger width
    l, vgs, vds, vsb, _ = random_points(table, vector, rng)
    gm_id = rng.uniform(8, 20, vector)
    table.lookup("gm_id", l, vgs, vds, vsb, finger=gmid.REFERENCE_FINGER)
    vectorised = rate(lambda i: table.lookup("gm_id", l, vgs, vds, vsb, finger=gmid.REFERENCE_FINGER), 5, vector)
    sized = rate(lambda i: table.size(1e-5, gm_id, l, vds, vsb, finger=gmid.REFERENCE_FINGER), 5, vector)
    print(f"  {'lookup':8s} {scalar:12,.0f} /s scalar {vectorised:12,.0f} /s vectorised")
    print(f"  {'size':8s} {sizing:12,.0f} /s scalar {sized:12,.0f} /s vectorised")


def operating_point(kind, corner, l, vgs, vds, vsb, finger, folder):
    sign = 1 if kind == "nmos" else -1
    lines = ["* op", *corner.lib_lines(), f".temp {corner.temp}", f"vg g 0 {sign * vgs:.6f}",
             f"vd d 0 {sign * vds:.6f}", f"vb b 0 {-sign * vsb:.6f}",
             f"x1 d g 0 b {kit.DEVICES[kind]} w={gmid.FINGERS * finger:g}u l={l:.6f}u ng={gmid.FINGERS}", ".control",
             "op"]
    for name in ("ids", "gm", "gds"):
        lines.append(f"let {name} = {kit.op_param('x1', kind, name)}")
    lines += ["print ids gm gds", ".endc", ".end"]
    return "\n".join(lines) + "\n", folder


def accuracy(folder, per_table, workers):
    rng = np.random.default_rng(3)
    cases = []
    for kind in kit.DEVICES:
        for name, corner in kit.corners().items():
            table = gmid.load(kind, name, folder)
            for l, vgs, vds, vsb, finger in zip(*random_points(table, per_table, rng)):
                cases.append((table, kind, corner, l, vgs, vds, vsb, finger))
    runs = Path(folder) / "accuracy"
    jobs = [operating_point(kind, corner, l, vgs, vds, vsb, finger, runs / str(index))
            for index, (_, kind, corner, l, vgs, vds, vsb, finger) in enumerate(cases)]
    logs = spice.run_many(jobs, workers)

    worst = {"id_w": 0.0, "gm_id": 0.0, "gm_gds": 0.0}
    for (table, _, _, l, vgs, vds, vsb, finger), log in zip(cases, logs):
        found = spice.measures(log)
        direct = {"id_w": found["ids"] / (gmid.FINGERS * finger), "gm_id": found["gm"] / found["ids"],
                  "gm_gds": found["gm"] / found["gds"]}
        for quantity, value in direct.items():
            error = abs(table.lookup(quantity, l, vgs, vds, vsb, finger=finger) / value - 1)
            worst[quantity] = max(worst[quantity], error)
    print(f"largest look-up error against a direct op, {len(cases)} random points, vgs 0.3 to 1.1 V")
    for quantity, error in worst.items():
        print(f"  {quantity:8s} {100 * error:6.2f} %")


def main():
    parser = argparse.ArgumentParser(description="gm/ID sweep time, look-up rate and look-up error")
    parser.add_argument("--folder", default=gmid.FOLDER)
    parser.add_argument("--workers", type=int, default=spice.cores())
    parser.add_argument("--scalars", type=int, default=2000)
    parser.add_argument("--vector", type=int, default=100000)
    parser.add_argument("--checks", type=int, default=16, help="random points per table for the error check")
    arguments = parser.parse_args()

    print(f"ngspice workers {arguments.workers}, cores {spice.cores()}")
    sweep_times(arguments.folder, arguments.workers)
    lookup_rates(arguments.folder, arguments.scalars, arguments.vector)
    accuracy(arguments.folder, arguments.checks, arguments.workers)


if __name__ == "__main__":
    main()
