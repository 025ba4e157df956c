import math
import re

import numpy as np
import pytest

from sail_sizer import check, kit, settle, spice

# a linear transconductor with the OTA's ports, so that the settling of the integration phase is known by hand
IDEAL = """* linear single-pole stand-in for the OTA
.subckt {cell} vdd vss inp inn outp outn cmc vbp vbn vrn vrp
gp vss outp inp inn {gm}
gn vss outn inn inp {gm}
rbp vbp vdd 1meg
rbn vbn vss 1meg
rcm cmc vss 1meg
rrn vrn vss 1meg
rrp vrp vss 1meg
rip inp vss 1e15
rin inn vss 1e15
.ends
"""

BIAS = (".param ota1_bias=2.5u ota1_vcmi=0.35 ota1_vcmo=0.55 ota1_vrn=0.2 ota1_vrp_drop=0.75 ota1_load=0.9p\n"
        ".param ota2_bias=2.5u ota2_vcmi=0.35 ota2_vcmo=0.55 ota2_vrn=0.2 ota2_vrp_drop=0.75 ota2_load=0.4p\n")


def capacitors():
    found = {}
    for line in (settle.CASES / settle.INCLUDE_NAME).read_text().splitlines():
        if line.startswith(".param cs"):
            for pair in line.split()[1:]:
                name, value = pair.split("=")
                found[name] = float(value.rstrip("f")) * 1e-15
    return found


def settling_by_hand(gm, sampling, integrating, loading, step):
    """Settling time of the half circuit: the jump through the capacitors, then one time constant."""
    feedback = integrating / (integrating + sampling)
    load = loading + integrating * sampling / (integrating + sampling)
    # each output's current follows the whole differential input, twice the half circuit's
    tau = load / (2 * gm * feedback)
    # the output's jump at the step, with the transconductor not yet moved
    input_jump = sampling * step / 2 / (sampling + integrating * loading / (integrating + loading))
    output_jump = input_jump * integrating / (integrating + loading)
    final = -sampling / integrating * step / 2
    # the bottom plates move over one edge, and the step is taken at its middle
    edge = settle.EDGE_PS * settle.PICO
    return edge / 2 + tau * math.log(abs(output_jump - final) / (settle.BAND * abs(final)))


@pytest.mark.simulation
@pytest.mark.parametrize("gm", [200e-6, 400e-6])
def test_the_settling_bench_against_a_hand_calculation(tmp_path, gm):
    cells = []
    for cell in settle.CELLS:
        cells.append(tmp_path / f"{cell}.spice")
        cells[-1].write_text(IDEAL.replace("{cell}", cell).replace("{gm}", f"{gm:g}"))
    (tmp_path / "bias.spice").write_text(BIAS)
    deck = check.deck(kit.corner("tt"), cells, tmp_path / "bias.spice", kit.ROOT / "benches" / "ota_settle.sp")
    # the stand-in has no models to load
    deck = re.sub(r"(?m)^\.lib .*$", "", deck)
    spice.run(deck, tmp_path / "run")
    found = settle.figures(tmp_path / "run")
    steps = settle.read_steps()
    values = capacitors()
    for cell, index in zip(settle.CELLS, "12"):
        largest = np.abs(steps[settle.STEP_COLUMNS[cell]]).max()
        hand = settling_by_hand(gm, values[f"cs{index}"], values[f"ci{index}"], values[f"load{index}"], largest)
        assert found[cell]["settle_ns"] == pytest.approx(hand * 1e9, rel=0.03)
        # a linear stand-in leaves only the loop's own spurs
        assert found[cell]["step_distortion_dbc"] < -105
