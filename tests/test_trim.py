import pytest

import numpy as np

from kokab.trim import code_bits, nearest, search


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


class Bank:
    """f0 against code from a table, counting the codes and sessions asked for."""

    def __init__(self, table):
        self.table, self.asked, self.sessions = table, [], 0

    def __call__(self, codes):
        self.sessions += 1
        self.asked += codes
        return {code: self.table[code] for code in codes}


def test_nearest_matches_the_full_search():
    generator = np.random.default_rng(7)
    for _ in range(300):
        # Falling tables with uneven steps, offset so that the target may lie past either end
        f0 = 5e6 * generator.uniform(0.7, 1.35) - np.cumsum(generator.uniform(0.05e6, 0.3e6, 16))
        table = dict(enumerate(f0))
        bank = Bank(table)
        code, f0, found = nearest(bank)
        expected = search(table.__getitem__)[0]
        assert (code, f0) == (expected, table[expected])
        assert found == {code: table[code] for code in bank.asked}
        assert len(bank.asked) == len(set(bank.asked))


def test_nearest_measures_few_codes():
    # Ideal bank with f0 = 5 MHz at code 11
    table = {code: 5e6 * (0.696 + 0.038 * 11) / (0.696 + 0.038 * code) for code in range(16)}
    bank = Bank(table)
    code, f0, _ = nearest(bank)
    assert (code, f0) == (11, table[11])
    assert bank.sessions == 2 and sorted(bank.asked) == [8, 10, 11, 12]


def test_nearest_past_either_end():
    falling = {code: 6.0e6 - 0.05e6 * code for code in range(16)}
    assert nearest(Bank(falling))[0] == 15
    low = {code: 4.9e6 - 0.05e6 * code for code in range(16)}
    assert nearest(Bank(low))[0] == 0


def test_nearest_tie_picks_lower_code():
    table = {code: 5.1e6 - 0.2e6 * (code - 3) for code in range(16)}
    table[4] = 2 * 5e6 - table[3]
    assert nearest(Bank(table))[0] == 3


def test_nearest_rejects_a_rising_bank():
    table = {code: 4.1e6 + 0.13e6 * code for code in range(16)}
    with pytest.raises(ValueError, match="does not fall"):
        nearest(Bank(table))


def test_nearest_rejects_nan():
    table = {code: 6.2e6 - 0.15e6 * code for code in range(16)}
    table[8] = float("nan")
    with pytest.raises(ValueError, match="code 8"):
        nearest(Bank(table))
