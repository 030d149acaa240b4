import pytest

from tusmix.gainlaw import check, parse


def printed(gains):
    return "\n".join(f"mixer tt code={code}.0: gain_db={gain}, power_mw=12, iq1_ma=1, iq1_programmed_ma=1"
                     for code, gain in enumerate(gains))


def test_parse_reads_every_code():
    law = parse(printed([5 + 0.1 * code for code in range(32)]) + "\nNot a sign-off.\n")
    assert sorted(law) == list(range(32))
    assert law[31]["gain_db"] == pytest.approx(8.1)


def test_rising_law_has_no_reversal():
    sign, step, reversals = check(parse(printed([5 + 0.1 * code for code in range(32)])))
    assert sign == 1 and reversals == [] and step == pytest.approx(0.1)


def test_reversal_is_found_in_either_sign():
    rising = [5 + 0.1 * code for code in range(32)]
    rising[16] = rising[14]
    assert check(parse(printed(rising)))[2] == [16]
    falling = [8 - 0.1 * code for code in range(32)]
    falling[9] = falling[7]
    sign, _, reversals = check(parse(printed(falling)))
    assert sign == -1 and reversals == [9]


def test_missing_code_fails():
    gains = printed([5 + 0.1 * code for code in range(32)]).splitlines()
    with pytest.raises(ValueError, match="codes"):
        check(parse("\n".join(gains[:20] + gains[21:])))
