import math
import re

import pytest

from sail_sizer import check, kit, spice

# a linear transconductor with the OTA's ports, so that the settling of the integration phase is known by hand
IDEAL = """* linear single-pole stand-in for the OTA
.subckt ota1 vdd vss inp inn outp outn cmc vbp vbn vrn vrp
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


def settling_by_hand(gm, sampling=0.75e-12, integrating=2.5e-12, loading=0.3e-12, step=0.9):
    """Settling time of the half circuit: the jump through the capacitors, then one time constant."""
    feedback = integrating / (integrating + sampling)
    load = loading + integrating * sampling / (integrating + sampling)
    # each output's current follows the whole differential input, twice the half circuit's
    tau = load / (2 * gm * feedback)
    # the output's jump at the step, with the transconductor not yet moved
    input_jump = sampling * step / 2 / (sampling + integrating * loading / (integrating + loading))
    output_jump = input_jump * integrating / (integrating + loading)
    final = -sampling / integrating * step / 2
    return tau * math.log(abs(output_jump - final) / (0.001 * abs(final))), 2 * final


@pytest.mark.simulation
@pytest.mark.parametrize("gm", [100e-6, 300e-6])
def test_settle_measure_against_a_hand_calculation(tmp_path, gm):
    (tmp_path / "ota1.spice").write_text(IDEAL.replace("{gm}", f"{gm:g}"))
    (tmp_path / "bias.spice").write_text(BIAS)
    deck = check.deck(kit.corner("tt"), [tmp_path / "ota1.spice"], tmp_path / "bias.spice",
                      kit.ROOT / "benches" / "ota_settle.sp")
    # the stand-in has no models to load
    deck = re.sub(r"(?m)^\.lib .*$", "", deck)
    log = spice.run(deck, tmp_path / "run")
    found = check.values(log, ["ota1"], ("settle_ns", "step_mv"))["ota1"]
    settling, step = settling_by_hand(gm)
    assert found["step_mv"] == pytest.approx(step * 1e3, rel=0.01)
    assert found["settle_ns"] == pytest.approx(settling * 1e9, rel=0.05)
