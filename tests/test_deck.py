import pytest

from tusmix import deck


def test_compose_sets_parameters_and_absolute_includes(tmp_path):
    text = deck.compose("benches/mixer.sp", tmp_path / "header.spice", tmp_path / "cells.spice", {"code": 8, "prf": -32})
    lines = text.splitlines()
    assert lines[0].startswith("mixer:")
    assert lines[1] == f".include {tmp_path / 'header.spice'}"
    assert ".param code=8 prf=-32 plo=0 tmax=0.4p" in lines
    assert f".include {deck.ROOT / 'spice/tusmix.spice'}" in lines


def test_compose_refuses_an_unknown_parameter(tmp_path):
    with pytest.raises(deck.SimulationError, match="no .param"):
        deck.compose("benches/mixer.sp", tmp_path / "h", tmp_path / "n", {"codes": 8})


def test_printed_values_and_a_missing_one():
    log = "dac_ua_3 = 123.5\n  dac_ua_4 = -2e-1\n"
    assert deck.printed(log, "dac_ua_3") == 123.5
    assert deck.printed(log, "dac_ua_4") == -0.2
    with pytest.raises(deck.SimulationError):
        deck.printed(log, "dac_ua_5")


def test_failed_run_raises(tmp_path):
    with pytest.raises(deck.SimulationError):
        deck.run(tmp_path / "bad", "broken deck\nx1 a b nosuchcell\n.tran 1n 2n\n.end\n")


def test_good_run_returns_its_log_and_cpu_time(tmp_path):
    log = deck.run(tmp_path / "good", "divider\nv1 a 0 2\nr1 a b 1k\nr2 b 0 1k\n.control\nop\necho vb = $&v(b)\n.endc\n.end\n")
    assert deck.printed(log, "vb") == pytest.approx(1.0)
    assert (tmp_path / "good" / "cpu.txt").read_text().endswith(" s\n")


def test_bench_entry_prints_figures_and_fails_on_errors(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert deck.main("bench", lambda folder, header, netlist: (None, {"gain_db": 7.25}), (ValueError,)) == 0
    assert capsys.readouterr().out == "gain_db = 7.25\n"

    def broken(folder, header, netlist):
        raise ValueError("no law")
    assert deck.main("bench", broken, (ValueError,)) == 1
    assert "bench: no law" in capsys.readouterr().err


def test_bench_entry_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert deck.main("bench", lambda folder, header, netlist: (None, {}), ()) == 1
