import pytest

from tusmix.convergence import STEPS_S, deviations, largest_converged_step, parse


def printed(gain):
    return "\n".join(f"mixer tt code={code}.0 tmax={step:g}: gain_db={gain(code, step)}, power_mw=9, iq1_ma=1, "
                     f"iq1_programmed_ma=1" for code in (0, 31) for step in STEPS_S)


def falling(code, step):
    # gain read lower as the step grows, more at code 0
    return 5.0 + 4 * code / 31 - (0.24 if code == 0 else 0.03) * step / 0.5e-12


def test_parse_reads_code_and_step():
    gains = parse(printed(falling) + "\nNot a sign-off.\n")
    assert len(gains) == 2 * len(STEPS_S)
    assert gains[(31, 1e-12)] == pytest.approx(9.0 - 0.06)


def test_offsets_are_against_the_reference_step():
    offsets = deviations(parse(printed(falling)))
    assert offsets[(0, 0.25e-12)] == 0
    assert offsets[(0, 1e-12)] == pytest.approx(-0.36)
    assert offsets[(31, 2e-12)] == pytest.approx(-0.105)


def test_the_worse_code_sets_the_step_in_either_order():
    assert largest_converged_step(deviations(parse(printed(falling)))) == 0.4e-12

    def other_way(code, step):
        return falling(31 - code, step)
    assert largest_converged_step(deviations(parse(printed(other_way)))) == 0.4e-12


def test_a_missing_run_fails():
    lines = printed(falling).splitlines()
    with pytest.raises(ValueError, match="no gain"):
        deviations(parse("\n".join(lines[1:])))


def test_a_garbled_line_is_not_read():
    assert parse("mixer tt code=0.0 tmax=2.5e-13 gain_db=5") == {}
