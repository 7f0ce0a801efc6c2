# =============================================================================
# test_search.py       trim search on known monotonic errors
# =============================================================================
import pytest

from hodec.search import SearchError, binary_search, signed_search


def test_rising_error_finds_the_nearer_neighbour():
    # zero at 45.6, so code 46 (0.4 steps) beats code 45 (0.6 steps)
    code, error, _ = binary_search(lambda code: code - 45.6, 6)
    assert code == 46
    assert error == pytest.approx(0.4)


def test_rising_error_keeps_the_lower_code_when_it_is_nearer():
    code, _, _ = binary_search(lambda code: code - 45.3, 6)
    assert code == 45


def test_falling_error():
    code, error, _ = binary_search(lambda code: 2.0 * (20.2 - code), 6, rising=False)
    assert code == 20
    assert error == pytest.approx(0.4)


def test_exact_zero():
    assert binary_search(lambda code: code - 17, 6)[0] == 17


def test_full_code_with_first_sign_fails():
    with pytest.raises(SearchError, match="full code 63"):
        binary_search(lambda code: code - 70.0, 6)


def test_zero_below_code_zero_fails():
    with pytest.raises(SearchError, match="code 0"):
        binary_search(lambda code: code + 3.0, 6)


def test_signed_search_both_signs():
    step = 9.3

    def residue(imbalance):
        # S = 0 cancels a positive imbalance, S = 1 a negative one
        return lambda sign, code: imbalance - (1 if sign == 0 else -1) * step * code

    sign, code, left, _ = signed_search(residue(500.0), 6)
    assert (sign, code) == (0, 54)
    assert abs(left) <= step / 2
    sign, code, left, _ = signed_search(residue(-500.0), 6)
    assert (sign, code) == (1, 54)
    assert abs(left) <= step / 2


def test_signed_search_out_of_range_fails():
    with pytest.raises(SearchError):
        signed_search(lambda sign, code: 700.0 - (1 if sign == 0 else -1) * 9.3 * code, 6)
