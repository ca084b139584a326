import sys

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))

import macro_patterns as mp  # noqa: E402


def test_read_background_fills_the_columns_of_select_0():
    values = mp.read_background()
    plain = mp.preload([], 0)
    read_columns = {mp.physical_column(bit, 0) for bit in range(4)}
    for (row, column), value in values.items():
        assert value == (1 if column in read_columns else plain[(row, column)])


def test_read_access_words_hold_their_data():
    values = mp.read_background()
    assert all(values[(1, mp.physical_column(bit, 1))] == 0 for bit in range(4))
    assert all(values[(1, mp.physical_column(bit, 0))] == 1 for bit in range(4))
