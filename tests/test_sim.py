# ----------------------------------------------------------------------------
# test_sim.py : the project's own ngspice runner
# ----------------------------------------------------------------------------

import pytest

from conftest import CASES
from hutch_rail import sim

DECKS = CASES / "sim"


def test_nine_corners_with_passive_pairing():
    found = {point.name: point for point in sim.corners()}
    assert len(found) == 9
    assert (found["ss_125"].res, found["ff_m40"].cap) == ("low", "high")


def test_passive_corner_swapped_in():
    text = "\n".join(sim.model_lines(sim.corner("ss_125")))
    assert "parameters_fet_ss" in text and "parameters_res_low" in text and "parameters_cap_low" in text
    assert "res_nom" not in text


def test_unknown_corner_fails():
    with pytest.raises(sim.SimulationError, match="nocorner"):
        sim.corner("nocorner")


def test_figure_read(tmp_path):
    assert sim.run(DECKS / "divider.sp", sim.corner("tt_27"), tmp_path)["v_b_v"] == pytest.approx(0.75)


@pytest.mark.parametrize("deck, message", [("no_models.sp", "loads no sky130.lib.spice"),
                                           ("bad_node.sp", "deck.sp"),
                                           ("quiet.sp", "printed no figure")])
def test_faulty_decks_fail(tmp_path, deck, message):
    with pytest.raises(sim.SimulationError, match=message):
        sim.run(DECKS / deck, sim.corner("tt_27"), tmp_path)


@pytest.mark.parametrize("output, failed", [("recovered.out", []), ("recovered_dynamic.out", []),
                                            ("unrecovered.out", ["Warning: singular matrix:  check node xdut.rm_1"]),
                                            ("recovered_then_step.out", ["doAnalyses: TRAN:  Timestep too small; time = "
                                                                        "1.08373e-10, timestep = 2.5e-20: cause unrecorded."])])
def test_singular_matrix_fails_unless_stepping_solved_it(output, failed):
    assert sim.failures((DECKS / output).read_text()) == failed
