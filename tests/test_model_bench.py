"""The model bench's transistor run: the deck it derives from the impulse bench."""

import pytest

from scrib import model_bench

ENV = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}


def test_transistor_run_takes_its_three_changes():
    deck = model_bench.impulse_deck(ENV)
    assert "set xtrtol=7" in deck and "set xtrtol=3" not in deck
    assert ".option chgtol=1e-14" not in deck
    assert "tran 0.1n 4527.5n 0 0.2n uic" in deck


def test_transistor_run_fails_on_a_changed_impulse_bench(tmp_path, monkeypatch):
    source = (model_bench.ROOT / "benches/impulse.sp").read_text()
    for changed in (source.replace(".option chgtol=1e-14\n", ""), source.replace("set xtrtol=3\n", "set xtrtol=5\n"),
                    source.replace("tran 0.1n 5.6u", "tran 0.1n 6u"), source.replace(".param t_imp = 2527.5n", "")):
        (tmp_path / "benches").mkdir(exist_ok=True)
        (tmp_path / "benches/impulse.sp").write_text(changed)
        monkeypatch.setattr(model_bench, "ROOT", tmp_path)
        with pytest.raises(model_bench.BenchError):
            model_bench.impulse_deck(ENV)
