"""Known answers of the balance search in benches/bisect.spice."""

import re

import pytest

from test_measure import errors, figure, run_deck


def test_search_finds_the_balance():
    code, output = run_deck("search_known.spice")
    assert code == 0 and not errors(output)
    assert figure(output, "search_ok") == 1
    assert figure(output, "search_im_0") == pytest.approx(1.9e-3, abs=15e-6)
    assert figure(output, "search_im_31") == pytest.approx(1.9e-3, abs=15e-6)
    assert figure(output, "search_amp_0") == pytest.approx(0.19, rel=0.01)
    runs = [int(count) for count in re.findall(r"balances at Im \S+ A after (\d+) runs", output)]
    assert runs and max(runs) <= 4


def test_search_without_balance_gives_no_figures():
    code, output = run_deck("search_out_of_range.spice")
    assert figure(output, "search_ok") == 0
    assert "has no balance between 1 and 3 mA" in output
    with pytest.raises(AssertionError):
        figure(output, "search_im_0")


def test_search_with_swapped_sign_gives_no_figures():
    code, output = run_deck("search_wrong_sign.spice")
    assert figure(output, "search_ok") == 0
    with pytest.raises(AssertionError):
        figure(output, "search_im_0")


def test_search_without_codes_fails():
    code, output = run_deck("search_missing_codes.spice")
    assert errors(output)
    assert figure(output, "search_ok") == 0
