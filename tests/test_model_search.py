import numpy as np
import pytest

from model.search import count, search, walk


def table(top_mhz, step_mhz):
    return np.array([(top_mhz - step_mhz * code) * 1e6 for code in range(32)])


# low band 2000 - 10 code MHz, high band 2700 - 12 code MHz: every frequency is
# a whole even MHz, so the full window's count is exact at any phase
TABLES = {0: table(2000, 10), 1: table(2700, 12)}


def test_count_is_pre_cycles_in_the_window():
    # 1.8 GHz / 16 = 112.5 MHz: 56.25 cycles in 500 ns, 900 in 8 us
    assert count(1.8e9, 1, 0.0) == 900
    assert count(1.8e9, 0, 0.0) == 56
    assert count(1.8e9, 0, 0.74) == 56
    assert count(1.8e9, 0, 0.75) == 57
    assert count(1801e6, 1, 0.0) == 900
    assert count(1801e6, 1, 0.5) == 901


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


def test_short_window_counts_in_32_mhz():
    # tgt 1850: codes 14 and 15 (1860 and 1850 MHz) both count 58 at phase
    # 0.9, 32 * 58 = 1856 above; at phase 0 code 15 counts 57, 1824 below.
    # phase 0: trials 16 (1824 below), 8 (1920 above), 12 (1856), 14 (1856),
    # 15 (1824 below), so c = 14 and its 6 MHz beats code 15's 26
    assert search(TABLES, 1850, 0, 0.0) == (0, 14)
    # phase 0.9: trials 16 (58, above), 24 (55), 20 (57), 18 (57), 17 (58,
    # above), so c = 17 at 1830 MHz and code 18 counts 1824: 6 against 26 MHz
    # keeps 17, two codes from the best, as the short window allows
    assert search(TABLES, 1850, 0, 0.9) == (0, 17)


def test_wrong_mode_at_the_check_counts_again_and_goes_on():
    # both tables above the split: the low band's check reads the wrong side
    tables = {0: table(2600, 10), 1: TABLES[1]}
    counts, code = walk(tables, 2450, 1, 0.0, band=0)
    assert [each.state for each in counts[:2]] == ["check", "recheck"]
    assert code == 15


def test_search_rejects_a_garbled_table_or_target():
    with pytest.raises(ValueError):
        search({0: TABLES[0][:31], 1: TABLES[1]}, 1800, 1, 0.0)
    with pytest.raises(KeyError):
        search({0: TABLES[0]}, 2440, 1, 0.0)
    with pytest.raises(ValueError):
        search(TABLES, 4096, 1, 0.0)
    with pytest.raises(ValueError):
        search(TABLES, 1800.5, 1, 0.0)
