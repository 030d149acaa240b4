import re
from pathlib import Path

import pytest

from tusmix.hbts import hbts, probes_in
from tusmix.post_headroom import LogError, worst


@pytest.fixture(scope="module")
def devices():
    found = hbts()
    assert found, "no npn13G2 found; run make netlists first"
    return found


def test_headroom_deck_covers_every_hbt(devices):
    deck = Path("benches/headroom.sp").read_text().lower()
    saved = set(re.findall(r"v\(([^)]+)\)", " ".join(line for line in deck.splitlines() if line.startswith("save"))))
    for device, collector, _, emitter in devices:
        assert f'echo "hbt {device} ' in deck, device
        for node in (collector, emitter):
            assert node == "0" or node in saved, f"{device}: {node} not saved"


def test_powerdown_deck_covers_every_base(devices):
    deck = Path("benches/powerdown.sp").read_text().lower()
    listed = next(line for line in deck.splitlines() if line.startswith("foreach base")).split()[2:]
    assert {base for _, _, base, _ in devices} <= set(listed)


def test_every_probe_names_a_node_of_the_macro(devices):
    known = {node for _, *nodes in devices for node in nodes}
    deck = Path("benches/headroom.sp").read_text()
    for node in probes_in(deck):
        assert node in known or node.startswith("x1.") or node in {"if", "ref"}, node


def test_worst_takes_the_highest_in_any_order():
    log = "hbt a 1.20\nhbt b 1.45\nhbt c 0.30\n"
    assert worst(log, ["a", "b", "c"]) == ("b", 1.45)
    assert worst("\n".join(reversed(log.splitlines())), ["a", "b", "c"]) == ("b", 1.45)


def test_each_device_keeps_its_highest_over_the_runs():
    log = "hbt a 1.20\nhbt b 1.45\nhbt a 1.50\nhbt b 0.90\n"
    assert worst(log, ["a", "b"]) == ("a", 1.50)
    assert worst("\n".join(reversed(log.splitlines())), ["a", "b"]) == ("a", 1.50)


def test_device_without_a_line_fails():
    with pytest.raises(LogError, match="c"):
        worst("hbt a 1.2\nhbt b 1.4\n", ["a", "b", "c"])


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        worst("hbt a 1.2\nhbt b nan?\n", ["a", "b"])
