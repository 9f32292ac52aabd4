import pytest

from model.bench import BenchError
from model.view import deck_names, figures, model_deck

DECK = """* slew: full-range steps

.include ../spice/tolrailbuffer.spice

xdut in out vdd vdd 0 tolrailbuffer
.save v(src) v(out) v(xdut.xamp.nd2)
.control
meas tran rise_time trig v(out) val=0.2 rise=1 targ v(out) val=0.8 rise=1
print slew_vus fold_top_v
.endc
.end
"""

WRAPPER = """* rropamp: the fitted Verilog-A model (tt)

.subckt rropamp inp inn out en vdd vss
nbuffer inp inn out en vdd vss tolrailbuffer_fitted
.model tolrailbuffer_fitted tolrailbuffer
+ gm_n_amplitude=7.6e-05
+ tslow=1000
.ends rropamp
"""


@pytest.fixture
def wrapper(tmp_path):
    path = tmp_path / "model_rropamp.spice"
    path.write_text(WRAPPER)
    return path


def test_deck_runs_on_the_model(wrapper):
    text = model_deck(DECK, wrapper, "/corner/header.spice", None)
    assert ".include ../spice" not in text
    assert text.index(".include /corner/header.spice") < text.index(".subckt rropamp") < text.index(".subckt tolrailbuffer")
    assert "v(xdut.xamp.nd2)" not in text and text.count("v(out)") == 4
    assert "+ tslow=1000" in text


def test_tslow_replaces_the_fitted_card(wrapper):
    text = model_deck(DECK, wrapper, "header.spice", 1e-6)
    assert "+ tslow=1e-06" in text and "tslow=1000" not in text
    assert text.count("tslow=") == 1


def test_deck_without_the_buffer_fails(wrapper):
    with pytest.raises(BenchError, match="includes neither"):
        model_deck(DECK.replace("tolrailbuffer.spice", "other.spice"), wrapper, "header.spice", None)


def test_wrapper_without_model_card_fails(tmp_path):
    path = tmp_path / "model_rropamp.spice"
    path.write_text(WRAPPER.replace(".model tolrailbuffer_fitted tolrailbuffer", ""))
    with pytest.raises(BenchError, match="no .model card"):
        model_deck(DECK, path, "header.spice", 1e-6)


def test_names_from_print_and_meas():
    assert deck_names(DECK) == {"rise_time", "slew_vus", "fold_top_v"}


def test_only_the_decks_figures_pass():
    log = "Circuit: * slew\nslew_vus = 4.3169e+00\nvdd = 1.2\nfold_top_v = -2.5e-1\nslew_vus = garbled\n"
    assert figures(log, {"slew_vus", "fold_top_v"}) == ["slew_vus = 4.3169e+00", "fold_top_v = -2.5e-1"]
