"""The deck template filler, and one delay deck against its expected text."""

from pathlib import Path

import pytest

from scaline import netlist, plan
from scaline.decks import DECKS, Bench, Deck, TemplateError, template

from measured import bound_card

CASES = Path(__file__).resolve().parent / "cases" / "decks"
LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"


def fill(text, **fields):
    return Deck("test.sp", text).substitute(fields)


# the filler

def test_a_field_left_unfilled_names_the_template():
    with pytest.raises(TemplateError, match=r"test\.sp: no value for \$\{stop\}"):
        fill("tran ${step} ${stop} 0 ${step}\n", step="1e-12")


def test_a_block_that_the_template_does_not_have_is_refused():
    with pytest.raises(TemplateError, match=r"test\.sp has no block point"):
        fill("op\n", point=[{"index": 0}])


def test_a_block_given_no_entries_is_refused():
    with pytest.raises(TemplateError, match=r"test\.sp: no entries for block point"):
        fill("*{ point\nop\n*} point\n")


def test_a_block_repeated_zero_times_leaves_no_line():
    assert fill("op\n*{ point\necho ${index}\n*} point\nquit\n", point=[]) == "op\nquit\n"


def test_nested_blocks_see_the_values_around_them():
    text = "*{ point\ntran ${stop}\n*{ charge\nmeas tran q_${name} to=${stop}\n*} charge\n*} point\nquit\n"
    points = [{"stop": "1e-09", "charge": [{"name": "VPWR"}, {"name": "VGND"}]}, {"stop": "2e-09", "charge": []}]
    assert fill(text, point=points) == ("tran 1e-09\nmeas tran q_VPWR to=1e-09\nmeas tran q_VGND to=1e-09\n"
                                        "tran 2e-09\nquit\n")


def test_an_unclosed_block_is_refused():
    with pytest.raises(TemplateError, match="block point has no end"):
        fill("*{ point\nop\n", point=[])


def test_ngspice_dollar_syntax_passes_through():
    text = 'echo "scaline point=${index} delay=$&delay late_rise=$late_rise"\nlet bound = {$x}\n'
    assert fill(text, index=3) == 'echo "scaline point=3 delay=$&delay late_rise=$late_rise"\nlet bound = {$x}\n'


def test_an_included_template_comes_without_its_title_line():
    lines = template("truth").lines()
    assert lines[0].startswith("* scaline truth table")
    assert not any(line.startswith("* ") for line in lines[1:])


@pytest.mark.parametrize("name", sorted(path.stem for path in DECKS.glob("*.sp")))
def test_every_template_has_a_title_and_closed_blocks(name):
    assert template(name).tree()


# a whole deck

def test_a_latch_delay_deck_keeps_its_text(root, corner, header, tmp_path):
    # the enable opens onto the other level, so the deck carries the prelude and td= on every meas, and
    # each point writes its load current as every delay deck of a build does
    card = bound_card(LATCH)
    ports, path = netlist.prepare(card, root, corner["process"], tmp_path, "plain")
    bench = Bench(card, ports, path, corner, plan.rails(card, corner), header, root)
    arc = {"related_pin": "SLEEP_B", "output": "Q"}
    deck = bench.delay(arc, True, True, {"D": 1}, [(0.01, 0.0005), (0.122474, 0.01)], stored=0, waves=True)
    deck = deck.replace(bench.models(), "MODELS").replace(str(path.resolve()), "NETLIST")
    assert deck == (CASES / "delay_inputisolatch_1.sp").read_text()
