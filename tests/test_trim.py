import pytest

from kokab.trim import code_bits, search


def test_f0_falling_with_code():
    table = {code: 6.2e6 - 0.15e6 * code for code in range(16)}
    code, f0, results = search(table.__getitem__)
    assert (code, f0) == (8, 5.0e6)
    assert len(results) == 16


def test_f0_rising_with_code():
    table = {code: 4.1e6 + 0.13e6 * code for code in range(16)}
    code, f0, _ = search(table.__getitem__)
    assert code == 7
    assert f0 == pytest.approx(5.01e6)


def test_tie_picks_lower_code():
    table = {3: 5.1e6, 4: 4.9e6, 5: 4.7e6}
    assert search(table.__getitem__, codes=[5, 4, 3])[0] == 3


def test_code_bits():
    assert code_bits(11) == [1, 0, 1, 1]
    assert code_bits(1) == [0, 0, 0, 1]
    with pytest.raises(ValueError):
        code_bits(16)
