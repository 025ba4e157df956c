from sail_sizer.cells import Cell, Device


def nmos(name, d, g, s, w, l, ng=1):
    return Device(name, "nmos", d, g, s, "vss", w, l, ng)


def pmos(name, d, g, s, w, l, ng=1):
    return Device(name, "pmos", d, g, s, "vdd", w, l, ng)


def trio():
    """An nmos mirror side by side in one row under its pmos source."""
    devices = [
        nmos("mn1", "x", "x", "vss", 2, 0.5, 2),
        nmos("mn2", "y", "x", "vss", 2, 0.5, 2),
        pmos("mp", "x", "vbp", "vdd", 4, 1, 2),
    ]
    return Cell("trio", ["vbp", "y", "vdd", "vss"], devices, [["mn1", "mn2"], ["mp"]])


def five_transistor():
    """The five-transistor OTA: nmos pair and tail, pmos mirror."""
    devices = [
        nmos("mtail", "tail", "vbn", "vss", 8, 1, 4),
        nmos("m1", "x", "inp", "tail", 4, 0.5, 4),
        nmos("m2", "out", "inn", "tail", 4, 0.5, 4),
        pmos("m3", "x", "x", "vdd", 6, 1, 3),
        pmos("m4", "out", "x", "vdd", 6, 1, 3),
    ]
    rows = [["mtail"], ["m1"], ["m2"], ["m3"], ["m4"]]
    return Cell("ota5", ["inp", "inn", "out", "vbn", "vdd", "vss"], devices, rows)


def booster(prefix, kind, node, reference, out):
    """A single-ended telescopic booster of nine devices; kind is the type of its input pair."""
    input_device, load = (nmos, pmos) if kind == "nmos" else (pmos, nmos)
    rail, other = ("vss", "vdd") if kind == "nmos" else ("vdd", "vss")
    tail_bias, cascode, load_cascode = ("vbn_b", "vcn_b", "vcp_b") if kind == "nmos" else ("vbp_b", "vcp_b", "vcn_b")
    p = prefix
    main = [
        input_device(f"{p}tail", f"{p}t", tail_bias, rail, 2, 1, 2),
        input_device(f"{p}in1", f"{p}a", node, f"{p}t", 2, 0.5, 2),
        input_device(f"{p}in2", f"{p}b", reference, f"{p}t", 2, 0.5, 2),
        input_device(f"{p}c1", f"{p}c", cascode, f"{p}a", 1, 0.5),
        input_device(f"{p}c2", out, cascode, f"{p}b", 1, 0.5),
    ]
    loads = [
        load(f"{p}lc1", f"{p}c", load_cascode, f"{p}e", 2, 0.5, 2),
        load(f"{p}lc2", out, load_cascode, f"{p}f", 2, 0.5, 2),
        load(f"{p}l1", f"{p}e", f"{p}c", other, 2, 2),
        load(f"{p}l2", f"{p}f", f"{p}c", other, 2, 2),
    ]
    return main, loads


def folded_cascode():
    """A fully differential folded cascode with four gain boosters, wide devices split by rows."""
    core = [
        pmos("mtail_a", "tail", "vbp", "vdd", 24, 1, 6),
        pmos("mtail_b", "tail", "vbp", "vdd", 24, 1, 6),
        pmos("m1_a", "fn", "inp", "tail", 20, 0.5, 8),
        pmos("m1_b", "fn", "inp", "tail", 20, 0.5, 8),
        pmos("m2_a", "fp", "inn", "tail", 20, 0.5, 8),
        pmos("m2_b", "fp", "inn", "tail", 20, 0.5, 8),
        nmos("m3", "fn", "vcmfb", "vss", 15, 2, 3),
        nmos("m4", "fp", "vcmfb", "vss", 15, 2, 3),
        nmos("m5", "outn", "gn1", "fn", 8, 0.5, 8),
        nmos("m6", "outp", "gn2", "fp", 8, 0.5, 8),
        pmos("m7", "outn", "gp1", "xn", 16, 0.5, 8),
        pmos("m8", "outp", "gp2", "xp", 16, 0.5, 8),
        pmos("m9", "xn", "vbp", "vdd", 12, 3, 2),
        pmos("m10", "xp", "vbp", "vdd", 12, 3, 2),
    ]
    boosters = [
        booster("bn1", "pmos", "fn", "vrefn", "gn1"),
        booster("bn2", "pmos", "fp", "vrefn", "gn2"),
        booster("bp1", "nmos", "xn", "vrefp", "gp1"),
        booster("bp2", "nmos", "xp", "vrefp", "gp2"),
    ]
    devices = list(core)
    for main, loads in boosters:
        devices += main + loads

    def names(devices):
        return [device.name for device in devices]

    rows = [["m3"], ["m4"], ["m5"], ["m6"]]
    for main, loads in boosters[:2]:
        rows += [names(loads[2:]), names(loads[:2])]
    rows += [names(boosters[2][0][1:]), names(boosters[2][0][:1] + boosters[3][0][:1]), names(boosters[3][0][1:])]
    for main, loads in boosters[2:]:
        rows += [names(loads[:2]), names(loads[2:])]
    rows += [names(boosters[0][0][1:]), names(boosters[0][0][:1] + boosters[1][0][:1]), names(boosters[1][0][1:])]
    rows += [["m7"], ["m8"], ["m9"], ["m10"], ["m1_a"], ["m2_a"], ["m1_b"], ["m2_b"], ["mtail_a"], ["mtail_b"]]
    ports = ["inp", "inn", "outp", "outn", "vbp", "vcmfb", "vrefn", "vrefp", "vbn_b", "vbp_b", "vcn_b", "vcp_b",
             "vdd", "vss"]
    return Cell("fc_ota", ports, devices, rows)


CELLS = {"trio": trio, "ota5": five_transistor, "fc_ota": folded_cascode}


def narrow():
    """Fingers under 0.3 um, the shortest length and a device with both kinds of neighbour."""
    devices = [
        nmos("mn1", "a", "in", "vss", 0.5, 0.13, 2),
        nmos("mn2", "out", "a", "vss", 0.15, 0.13),
        nmos("mn3", "out", "in", "a", 0.3, 0.13, 1),
        pmos("mp1", "out", "in", "vdd", 0.44, 0.13, 2),
        pmos("mp2", "out", "out", "vdd", 0.2, 0.5),
    ]
    return Cell("narrow", ["in", "out", "vdd", "vss"], devices, [["mn1", "mn2", "mn3"], ["mp1", "mp2"]])


CELLS["narrow"] = narrow
