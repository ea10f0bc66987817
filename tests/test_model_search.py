import numpy as np
import pytest

from model.search import count, search, walk


def table(top_mhz, step_mhz):
    return np.array([(top_mhz - step_mhz * code) * 1e6 for code in range(32)])


# low band 2000 - 10 code MHz, high band 2700 - 12 code MHz: every frequency is
# a whole even MHz, so the full window's count is exact at any phase
TABLES = {0: table(2000, 10), 1: table(2700, 12)}


def test_count_is_both_edges_of_pre_in_the_window():
    # 1.8 GHz / 16 = 112.5 MHz, 225 edges a us: 112.5 in 500 ns, 1800 in 8 us
    assert count(1.8e9, 1, 0.0) == 1800
    assert count(1.8e9, 0, 0.0) == 112
    assert count(1.8e9, 0, 0.49) == 112
    assert count(1.8e9, 0, 0.5) == 113
    # odd counts: one count is 1 MHz at the full window
    assert count(1801e6, 1, 0.0) == 1801
    assert count(1801e6, 1, 0.99) == 1801
    assert count(1801.5e6, 1, 0.49) == 1801
    assert count(1801.5e6, 1, 0.5) == 1802
    # 16 MHz a count at the short window
    assert count(2440e6, 0, 0.0) == 152
    assert count(2440e6, 0, 0.5) == 153


def test_count_rejects_bad_inputs():
    for args in ((1.8e9, 2, 0.0), (1.8e9, 1, 1.0), (1.8e9, 1, -0.1), (float("nan"), 1, 0.0), (-1.0, 0, 0.0)):
        with pytest.raises(ValueError):
            count(*args)


@pytest.mark.parametrize("phase", [0.0, 0.37, 0.99])
def test_full_window_targets_on_code_edges(phase):
    # a target on a code's frequency ends at that code
    assert search(TABLES, 1900, 1, phase) == (0, 10)
    assert search(TABLES, 1760, 1, phase) == (0, 24)
    assert search(TABLES, 2460, 1, phase) == (1, 20)


@pytest.mark.parametrize("phase", [0.0, 0.5])
def test_full_window_targets_between_codes(phase):
    # codes 9 and 10 sit at 1910 and 1900 MHz
    assert search(TABLES, 1903, 1, phase) == (0, 10)
    assert search(TABLES, 1907, 1, phase) == (0, 9)
    # a tie keeps the lower code, c
    assert search(TABLES, 1905, 1, phase) == (0, 9)
    # codes 20 and 21 sit at 2460 and 2448 MHz
    assert search(TABLES, 2450, 1, phase) == (1, 21)
    assert search(TABLES, 2457, 1, phase) == (1, 20)


@pytest.mark.parametrize("phase", [0.0, 0.5, 0.99])
def test_full_window_resolves_odd_megahertz(phase):
    # codes 9 and 10 at 1911 and 1901 MHz: 1905 is 4 MHz from code 10 and 6
    # from code 9, which a 2 MHz count (1900 and 1910 at phase 0) would tie
    odd = {0: table(2001, 10), 1: TABLES[1]}
    assert search(odd, 1905, 1, phase) == (0, 10)
    assert search(odd, 1907, 1, phase) == (0, 9)
    assert search(odd, 1906, 1, phase) == (0, 9)


def test_targets_outside_both_bands_end_at_the_codes_ends():
    assert search(TABLES, 2050, 1, 0.0) == (0, 0)
    assert search(TABLES, 1500, 1, 0.0) == (0, 31)
    assert search(TABLES, 2800, 1, 0.0) == (1, 0)
    assert search(TABLES, 2200, 1, 0.0) == (1, 31)


def test_code_31_ends_without_a_neighbour_count():
    counts, code = walk(TABLES, 1500, 1, 0.0)
    assert code == 31
    assert [each.state for each in counts] == ["check"] + ["search"] * 5
    assert [each.code for each in counts[1:]] == [16, 24, 28, 30, 31]


def test_band_follows_the_split():
    assert search(TABLES, 2100, 1, 0.0)[0] == 0
    assert search(TABLES, 2101, 1, 0.0)[0] == 1


def test_short_window_counts_in_16_mhz():
    # tgt 1850: codes 14, 15 and 16 sit at 1860, 1850 and 1840 MHz, 116.25,
    # 115.625 and 115 counts. phase 0: code 15 counts 115 (1840, below) and
    # code 14 116 (1856, above), so c = 14, and its 6 MHz beats code 15's 10
    counts, code = walk(TABLES, 1850, 0, 0.0)
    assert code == 14
    assert [(each.code, each.count) for each in counts] == [
        (16, 115), (16, 115), (8, 120), (12, 117), (14, 116), (15, 115), (14, 116)]
    # phase 0.5: code 15 counts 116 (1856, above) and code 16 115 (1840), so
    # c = 15 and its 6 MHz beats code 16's 10
    counts, code = walk(TABLES, 1850, 0, 0.5)
    assert code == 15
    assert [(each.code, each.count) for each in counts[-3:]] == [(14, 116), (15, 116), (16, 115)]


def test_wrong_mode_at_the_check_never_ends():
    # both tables above the split: the low band's check reads the wrong side,
    # and the logic checks again for as long as the mode stays wrong
    tables = {0: table(2600, 10), 1: TABLES[1]}
    counts, code = walk(tables, 2450, 1, 0.0, band=0)
    assert code is None
    assert [(each.state, each.code, each.above) for each in counts] == [("check", 16, True)]
    assert search({0: TABLES[1], 1: TABLES[1]}, 1800, 1, 0.0) == (0, None)
    assert search({0: TABLES[0], 1: TABLES[0]}, 2450, 1, 0.0) == (1, None)
    # code 16 at 2101 MHz counts above the split, at 2100 not
    edge = {0: table(2101 + 16 * 10, 10), 1: TABLES[1]}
    assert walk(edge, 1800, 1, 0.0, band=0)[1] is None
    edge = {0: table(2100 + 16 * 10, 10), 1: TABLES[1]}
    assert walk(edge, 1800, 1, 0.0, band=0)[1] == 31


def test_search_rejects_a_garbled_table_or_target():
    with pytest.raises(ValueError):
        search({0: TABLES[0][:31], 1: TABLES[1]}, 1800, 1, 0.0)
    with pytest.raises(KeyError):
        search({0: TABLES[0]}, 2440, 1, 0.0)
    with pytest.raises(ValueError):
        search(TABLES, 4096, 1, 0.0)
    with pytest.raises(ValueError):
        search(TABLES, 1800.5, 1, 0.0)
