import pytest

from sail_sizer import kit, sampling, spice

LOG = """No. of Data Rows : 892
sampled = 2.5570509145e-01
instant = 4.1000000000e-08
Note: Simulation executed from .control section
"""


# printed figures

def test_figures_of_a_log():
    assert sampling.printed(LOG) == {"sampled": 0.25570509145, "instant": 41e-9}
    assert sampling.sampled(LOG, 40e-9) == 0.25570509145


@pytest.mark.parametrize("log, message", [
    (LOG.replace("sampled = 2.5570509145e-01\n", ""), "printed sampled 0 times"),
    (LOG.replace("instant", "instants"), "printed instant 0 times"),
    (LOG + "sampled = 2.5570509145e-01\n", "printed sampled 2 times"),
    (LOG.replace("2.5570509145e-01", "2.5570509145e-0l"), "which is not a number"),
    (LOG.replace("2.5570509145e-01", "nan"), "which is not a number"),
    (LOG.replace("2.5570509145e-01", ""), "which is not a number"),
])
def test_a_missing_or_garbled_figure_raises(log, message):
    with pytest.raises(sampling.SamplingError, match=message):
        sampling.sampled(log, 40e-9)


def test_a_run_that_stopped_early_raises():
    with pytest.raises(sampling.SamplingError, match="not at the sample instant"):
        sampling.sampled(LOG.replace("4.1000000000e-08", "1.4000000000e-09"), 40e-9)


# memory

@pytest.mark.parametrize("differences", [{0.3: 2e-5, 0.6: -4e-5, 0.9: 3e-5}, {0.3: -4e-5, 0.6: 2e-5, 0.9: 3e-5},
                                         {0.9: 3e-5, 0.6: 2e-5, 0.3: -4e-5}, {0.3: 4e-5, 0.6: -2e-5}])
def test_the_largest_magnitude_is_the_memory(differences):
    assert sampling.largest(differences) == 4e-5


def test_no_differences_raise():
    with pytest.raises(sampling.SamplingError):
        sampling.largest({})


@pytest.mark.parametrize("memory, passes", [(0.0499e-3, True), (0.05e-3, True), (0.0501e-3, False),
                                            (-0.0501e-3, False)])
def test_the_limit(memory, passes):
    assert sampling.meets({0.3: 1e-6, 0.6: memory}) is passes


@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_a_memory_that_is_not_a_number_raises(value):
    with pytest.raises(sampling.SamplingError, match="not a finite number"):
        sampling.meets({0.3: 1e-6, 0.6: value})


def test_the_size_is_the_first_under_the_limit():
    # memories in mV by gate width, falling with the width
    table = {0.5: 0.2, 1.0: 0.0501, 1.01: 0.0499, 2.0: 0.01, 4.0: 0.001}
    asked = []

    def passes(width):
        asked.append(width)
        return sampling.meets({0.6: table[width] * 1e-3})

    assert sampling.smallest(list(table), passes) == 1.01
    assert len(asked) < len(table)
    assert sampling.smallest([0.5, 1.0], passes) is None


def test_the_narrowest_stays_within_a_finger_count():
    # a third finger narrows every finger, so that 3 x 1.34 um passes less than 2 x 2 um
    widths = [sampling.Width(1, 1.5), sampling.Width(1, 2.0), sampling.Width(2, 1.01), sampling.Width(2, 1.5),
              sampling.Width(2, 2.0), sampling.Width(3, 1.34), sampling.Width(3, 1.5), sampling.Width(3, 2.0)]
    memory = dict(zip(widths, (0.3, 0.08, 0.07, 0.0499, 0.03, 0.06, 0.0501, 0.02)))

    def passes(width):
        return sampling.meets({0.6: memory[width] * 1e-3})

    assert sampling.narrowest(widths, passes) == sampling.Width(2, 1.5)
    assert sampling.narrowest(widths[:2], passes) is None


# widths

def test_the_ladder_takes_as_few_fingers_as_a_width_needs():
    widths = sampling.ladder(3)
    assert widths[0] == sampling.Width(1, 0.15) and widths[-1] == sampling.Width(3, 2.0)
    assert [width.width for width in widths if 1.98 <= width.width <= 2.04] == [1.98, 1.99, 2.0, 2.02, 2.04]
    assert [width.width for width in widths if 3.98 <= width.width <= 4.05] == [3.98, 4.0, 4.02, 4.05]
    assert widths == sorted(widths)


@pytest.mark.parametrize("fingers, finger", [(1, 0.14), (1, 2.01), (2, 1.005), (0, 1.0)])
def test_widths_off_the_grid_or_the_finger_range_are_refused(fingers, finger):
    with pytest.raises(sampling.SamplingError, match="off the 0.01 um grid or outside"):
        sampling.Width(fingers, finger)


def test_the_schematic_subcircuit():
    switches = sampling.Switches(sampling.Width(3, 1.44), 2, sampling.Width(3, 1.36))
    assert switches.total == pytest.approx(17.04)
    text = sampling.schematic(switches, 17)
    lines = text.splitlines()
    assert lines[0] == ".subckt sampler " + " ".join(sampling.PORTS) and lines[-1] == ".ends sampler"
    assert "xgate_n bottom p1d in vss sg13_lv_nmos w=4.32u l=0.3u ng=3" in lines
    assert "xgate_p bottom p1d_b in vdd sg13_lv_pmos w=8.64u l=0.3u ng=6" in lines
    assert "xtop top p1 cmi vss sg13_lv_nmos w=4.08u l=0.3u ng=3" in lines
    assert sum(line.startswith("xcs_") for line in lines) == 17
    assert " m=" not in text


def test_the_next_narrower_switches():
    top = sampling.Width(1, 0.15)
    switches = sampling.Switches(sampling.Width(2, 1.01), 2, top)
    assert sampling.narrower(switches) == {"gate": sampling.Switches(sampling.Width(1, 2.0), 2, top)}


def test_a_netlist_without_the_sampler_is_refused(tmp_path):
    bench = sampling.Bench(tmp_path)
    with pytest.raises(sampling.SamplingError, match="no '.subckt sampler"):
        bench.differences(sampling.CASES["cs2"], ".subckt sampler top bottom in\n.ends\n", "short")


# decks

def test_the_deck_sets_the_run():
    text = sampling.deck(0.45, 0.9, 32e-9)
    lines = text.splitlines()
    assert lines[1:4] == kit.Corner("slow_cold", "ss", 1.08, -40).lib_lines() and lines[4] == ".temp -40"
    for line in (".param vdd=1.08", ".param vin=0.45", ".param previous=0.9", ".param vcmi=0.35",
                 ".param high=3.2e-08", ".param lead=5e-10", ".param lag=1e-09", ".param edge=2e-10"):
        assert line in lines
    tight = sampling.deck(0.45, 0.9, options="method=gear reltol=1e-7")
    assert ".options method=gear reltol=1e-7" in tight.splitlines()


def test_a_bench_without_a_parameter_is_refused(tmp_path):
    bench = tmp_path / "sampling.sp"
    bench.write_text(sampling.BENCH.read_text().replace(".param previous=0.9\n", ""))
    with pytest.raises(sampling.SamplingError, match="no single '.param previous=' line"):
        sampling.deck(0.45, 0.9, bench=bench)


def test_a_missing_bench_is_refused(tmp_path):
    with pytest.raises(sampling.SamplingError, match="no bench"):
        sampling.deck(0.45, 0.9, bench=tmp_path / "absent.sp")


# hand calculation

@pytest.mark.simulation
def test_an_ideal_resistor_against_the_hand_calculation(tmp_path):
    bench = sampling.Bench(tmp_path, workers=min(2, spice.cores()))
    ohms, expected, simulated = sampling.resistor_check(bench, sampling.CASES["cs1"])
    assert expected == pytest.approx(sampling.LIMIT, rel=1e-3)
    assert simulated == pytest.approx(expected, rel=sampling.RESISTOR_TOLERANCE)
    # twice the resistor leaves far more than twice the memory
    doubled = bench.differences(sampling.CASES["cs1"], sampling.resistive(2 * ohms, 17), "doubled")
    assert sampling.largest(doubled) > 50 * expected
