from tusmix.crossings import CORNERS, corner_entries, parse, table


def test_parse_keeps_each_setting_apart():
    runs = parse("core ss_cold_27 code=0.0: gain_db=5.1, power_mw=9\ncore ss_cold_27 code=16.0: gain_db=7.2\n"
                 "pwr tt: t_fc_ns=20\nrow cmp_polarity, met", "core")
    assert runs == {"ss_cold_27 code=0": {"gain_db": 5.1, "power_mw": 9.0}, "ss_cold_27 code=16": {"gain_db": 7.2}}


def test_mismatch_ranges_keep_their_low_end():
    assert parse("pdet ff_hot_23: offset_mv=-1.5..2.5(sigma 1)", "pdet") == {"ff_hot_23": {"offset_mv": -1.5}}


def test_every_crossing_gets_a_corner_entry():
    entries = corner_entries()
    assert entries.count("[[corner]]") == len(CORNERS)
    assert 'name = "ff_hot_23"\nprocess = "ff"\nvdd = 2.3\ntemp = 85' in entries


def test_a_missing_figure_is_written_as_missing():
    text = table("tusmix_pwr", "pwr", {"ss_cold_27": {"t_fc_ns": 20.0}}, ["t_fc_ns", "drop_vload_mv"])
    assert "- 20" in text and "- missing" in text
