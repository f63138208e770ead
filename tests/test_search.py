import pytest

from tarmix.im2 import LinearIm2
from tarmix.search import SearchRunError, run_search
from tarmix.search_harness import search_clocks
from tarmix.tester import Settings

# -10 dBm puts 128 uV a code at each output, against 100 uV rms of noise over 4096 samples
SHORT = Settings(blocker_dbm=-10.0, sample_count=4096, settle_count=64)


def test_known_search(tmp_path):
    im2 = LinearIm2(1.28e-3, 1.28e-3, 0.0, 0.0, zero_i=7.5, zero_q=22.5)
    result = run_search(im2, SHORT, str(tmp_path), paths=3)
    assert (result["code_i"], result["code_q"]) == (7, 22)
    assert result["clocks"] == search_clocks(SHORT) == 5 * (64 + 4096 + 3)


def test_one_path_after_the_other_keeps_the_loaded_code(tmp_path):
    im2 = LinearIm2(1.28e-3, 1.28e-3, 0.0, 0.0, zero_i=25.5, zero_q=3.5)
    result = run_search(im2, SHORT, str(tmp_path), paths=[1], load=(9, 30))
    assert (result["code_i"], result["code_q"]) == (25, 30)
    result = run_search(im2, SHORT, str(tmp_path), paths=[2, 1], load=(9, 30))
    assert (result["code_i"], result["code_q"]) == (25, 3)
    assert [one["paths"] for one in result["passes"]] == [2, 1]
    assert result["clocks"] == 2 * search_clocks(SHORT)


def test_falling_map_needs_rising_off(tmp_path):
    im2 = LinearIm2(-1.28e-3, -1.28e-3, 0.0, 0.0, zero_i=12.5, zero_q=20.5)
    result = run_search(im2, SHORT, str(tmp_path), paths=3, rising=False)
    assert (result["code_i"], result["code_q"]) == (12, 20)


def test_failed_cocotb_run_raises(tmp_path):
    im2 = LinearIm2(1.28e-3, 1.28e-3, 0.0, 0.0, 16, 16)
    # a code of 40 does not fit the five-bit load port, so the cocotb test fails
    with pytest.raises(SearchRunError):
        run_search(im2, SHORT, str(tmp_path), paths=3, load=(40, 3))


def test_compile_error_raises(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module trim_search (input logic clk;\nendmodule\n")
    monkeypatch.setattr("tarmix.search.RTL", str(broken))
    with pytest.raises(SearchRunError):
        run_search(LinearIm2(1.0, 1.0, 0.0, 0.0, 16, 16), SHORT, str(tmp_path / "run"))


def test_missing_icarus_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SearchRunError):
        run_search(LinearIm2(1.0, 1.0, 0.0, 0.0, 16, 16), SHORT, str(tmp_path))


def test_bad_paths_raise(tmp_path):
    for paths in (0, 4, [], [3, 0]):
        with pytest.raises(SearchRunError):
            run_search(LinearIm2(1.0, 1.0, 0.0, 0.0, 16, 16), SHORT, str(tmp_path), paths=paths)
