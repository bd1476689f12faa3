import tomllib

import pytest

from talvik import channel, crossings


def test_window_holds_thirty_three_periods_at_ninety_percent():
    assert channel.window(80e6) == pytest.approx(0.1e-6 + 33 / 72e6)


def test_window_without_a_guess_is_the_full_window():
    assert channel.window(None) == channel.FREQUENCY_STOP
    assert channel.window(0.0) == channel.FREQUENCY_STOP


def test_window_never_exceeds_the_full_window():
    assert channel.window(20e6) == channel.FREQUENCY_STOP


def test_crossing_configuration_keeps_the_locked_limits():
    config = tomllib.loads(crossings.configuration())
    limits = tomllib.loads((crossings.ROOT / "signoff" / "talvik.limits.toml").read_text())
    locked = {row["name"]: row for row in limits["spec"]}
    assert [corner["name"] for corner in config["corner"]] == [c["name"] for c in crossings.CROSSINGS]
    rows = {row["name"]: row for row in config["spec"]}
    assert {"deviation", "nonlinearity", "phase_margin", "startup", "ceiling"} <= set(rows)
    for name, row in rows.items():
        if name in locked:
            assert row.get("min") == locked[name].get("min")
            assert row.get("max") == locked[name].get("max")
            assert "corners" not in row and "samples" not in row
    assert "fault" not in config and "goal" not in config and "include" not in config
