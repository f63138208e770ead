import pytest

from tarmix import coupling, two_tone

LOG = """\
Note: some line
bb_i_re_uv = {0}
bb_i_im_uv = {1}
bb_q_re_uv = {2}
bb_q_im_uv = {3}
"""


def linear_map(own_i, cross_iq, own_q, cross_qi, offset=(0j, 0j), step=8):
    # phasors of a circuit whose IM2 is exactly linear in both codes
    runs = {}
    for code_i, code_q in coupling.code_pairs(step):
        di, dq = code_i - coupling.MID, code_q - coupling.MID
        runs[(code_i, code_q)] = (offset[0] + own_i * di + cross_qi * dq,
                                  offset[1] + cross_iq * di + own_q * dq)
    return runs


def test_parse_known_phasors():
    i_value, q_value = coupling.parse_phasors(LOG.format(1.5, -2.0, "3e-1", "-4.25E+00"))
    assert i_value == complex(1.5, -2.0)
    assert q_value == complex(0.3, -4.25)


def test_parse_missing_figure_fails():
    text = LOG.format(1, 2, 3, 4).replace("bb_q_im_uv", "bb_q_xx_uv")
    with pytest.raises(coupling.CouplingInputError):
        coupling.parse_phasors(text)


def test_parse_garbled_figure_fails():
    with pytest.raises(coupling.CouplingInputError):
        coupling.parse_phasors(LOG.format(1, "nan", 3, 4))
    with pytest.raises(coupling.CouplingInputError):
        coupling.parse_phasors(LOG.format(1, "1.2.3", 3, 4))


def test_parse_repeated_figure_fails():
    text = LOG.format(1, 2, 3, 4) + "bb_i_re_uv = 7\n"
    with pytest.raises(coupling.CouplingInputError):
        coupling.parse_phasors(text)


def test_known_sensitivities_and_signs():
    runs = linear_map(own_i=4.0, cross_iq=6.4, own_q=4.0, cross_qi=-6.4, offset=(3 + 1j, -2j))
    sens = coupling.sensitivities(runs, 8)
    assert sens["own_i"] == pytest.approx(4.0)
    assert sens["own_q"] == pytest.approx(4.0)
    assert sens["cross_iq"] == pytest.approx(6.4)
    assert sens["cross_qi"] == pytest.approx(-6.4)


def test_step_enters_once():
    # the same map measured with a step of 4 reads the same per-code slope
    runs = linear_map(own_i=2.0, cross_iq=0.5j, own_q=3.0, cross_qi=1.0, step=4)
    sens = coupling.sensitivities(runs, 4)
    assert sens["own_i"] == pytest.approx(2.0)
    assert sens["own_q"] == pytest.approx(3.0)
    assert sens["cross_iq"] == pytest.approx(0.5j)


def test_ratios_pick_the_worst_in_either_order():
    first = coupling.coupling_ratios({"own_i": 4.0, "own_q": 2.0, "cross_iq": 1.0, "cross_qi": 1.6})
    assert first["dac_i"] == pytest.approx(0.25)
    assert first["dac_q"] == pytest.approx(0.8)
    assert first["path_i"] == pytest.approx(0.4)
    assert first["path_q"] == pytest.approx(0.5)
    assert first["worst"] == pytest.approx(0.8)
    second = coupling.coupling_ratios({"own_i": 2.0, "own_q": 4.0, "cross_iq": 1.6, "cross_qi": 1.0})
    assert second["dac_i"] == pytest.approx(0.8)
    assert second["worst"] == pytest.approx(0.8)


def test_alternating_gain_of_the_first_release_map():
    sens = {"own_i": 4.0, "own_q": 4.0, "cross_iq": 6.4, "cross_qi": -6.4}
    assert coupling.alternating_gain(sens) == pytest.approx(2.56)
    assert coupling.coupling_ratios(sens)["worst"] == pytest.approx(1.6)


def test_missing_run_fails():
    runs = linear_map(own_i=1.0, cross_iq=0.0, own_q=1.0, cross_qi=0.0)
    del runs[(coupling.MID, coupling.MID - 8)]
    with pytest.raises(coupling.CouplingInputError):
        coupling.sensitivities(runs, 8)


def test_non_number_run_fails():
    runs = linear_map(own_i=1.0, cross_iq=0.0, own_q=1.0, cross_qi=0.0)
    runs[(coupling.MID + 8, coupling.MID)] = (complex(float("nan"), 0), 0j)
    with pytest.raises(coupling.CouplingInputError):
        coupling.sensitivities(runs, 8)


def test_no_own_effect_fails():
    with pytest.raises(coupling.CouplingInputError):
        coupling.coupling_ratios({"own_i": 0.0, "own_q": 1.0, "cross_iq": 1.0, "cross_qi": 1.0})


def test_step_outside_range_fails():
    with pytest.raises(coupling.CouplingInputError):
        coupling.code_pairs(16)


def test_window_is_the_last_beat_period():
    assert coupling.window("600n") == "400 to 600 ns"
    assert coupling.window("800n") == "600 to 800 ns"


def test_extracted_core_replaces_the_schematic_levels(tmp_path):
    core = tmp_path / "core.pex.spice"
    coupling.write_run(str(tmp_path / "run"), 16, 24, "600n", "/cells", core=str(core))
    deck = (tmp_path / "run" / "run.sp").read_text()
    assert f".include {core}" in deck
    assert ".include /cells/core.spice" not in deck
    assert ".include /cells/mixer.spice" not in deck and ".include /cells/lo_driver.spice" not in deck
    assert ".include /cells/lnta.spice" in deck and ".include /cells/tia.spice" in deck
    assert ".param code_i=16 code_q=24" in deck


def test_schematic_run_keeps_every_block(tmp_path):
    coupling.write_run(str(tmp_path / "run"), 16, 16, "600n", "/cells")
    deck = (tmp_path / "run" / "run.sp").read_text()
    assert ".include /cells/core.spice" in deck and ".include /cells/mixer.spice" in deck


def test_deck_without_the_core_fails(tmp_path, monkeypatch):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include $ROOT/cells/tarmix.spice\n.param code_i=16 code_q=16 tstop=600n\nxtop a tarmix\n")
    monkeypatch.setattr(two_tone, "DECK", str(deck))
    with pytest.raises(coupling.CouplingInputError):
        coupling.write_run(str(tmp_path / "run"), 16, 16, "600n", "/cells", core=str(tmp_path / "core.spice"))
