import pytest

from isavex import blocks, loop_ac

DECK = """* loop
v1 a 0 1
.ic v(Bias)=0.6
.control
save a
tran 1n 10n uic
let x = 1
ac dec 10 1 1g
.endc
.end
"""

DUMP = """* Intermediate Transient Solution
* Circuit: * loop
* Recorded at simulation time: 1e-08
.ic v(a) = 1
.ic v(bias) = 0.598
.ic v(xone.out_p) = -2.5e-3
.ic v(shifted_p) = 0.644
"""


def test_transient_only_stops_after_the_transient():
    text = loop_ac.transient_only(DECK)
    assert text.splitlines()[-4:] == ["tran 1n 10n uic", "wrnodev end_state.ic", ".endc", ".end"]
    assert "ac dec" not in text and "let x" not in text


@pytest.mark.parametrize("deck", [DECK.replace(".control\n", ""), DECK.replace("tran 1n 10n uic\n", "")])
def test_transient_only_needs_a_control_transient(deck):
    with pytest.raises(blocks.BlockError):
        loop_ac.transient_only(deck)


def test_end_state_reads_every_node():
    assert loop_ac.end_state(DUMP) == {"a": 1.0, "bias": 0.598, "xone.out_p": -2.5e-3, "shifted_p": 0.644}


@pytest.mark.parametrize("dump", ["* nothing\n", DUMP + ".ic v(b) = nan\n", DUMP + ".ic v(c) 0.3\n"])
def test_end_state_fails_on_an_empty_or_garbled_dump(dump):
    with pytest.raises(blocks.BlockError):
        loop_ac.end_state(dump)


def test_started_sets_nodesets_and_keeps_the_deck_initial_conditions():
    lines = loop_ac.started(DECK, loop_ac.end_state(DUMP)).splitlines()
    at = lines.index(".control")
    before = "\n".join(lines[:at])
    assert "v(a)=1 v(bias)=0.598 v(xone.out_p)=-0.0025" in before
    assert ".ic v(a)=0 v(xone.out_p)=0 v(shifted_p)=0" in before
    assert "v(shifted_p)=0.644" not in before
    assert "v(bias)=0 " not in before and not before.endswith("v(bias)=0")
    assert lines[at:] == DECK.splitlines()[3:]


def test_started_continues_long_cards():
    state = {f"n{index}": index / 10 for index in range(9)}
    lines = [line for line in loop_ac.started(DECK, state).splitlines() if line.startswith((".nodeset", ".ic v(n", "+"))]
    assert len(lines) == 6
    assert lines[0].startswith(".nodeset v(n0)=0 ") and lines[2] == "+ v(n8)=0.8"


def test_header_parameters_replace_the_deck_defaults():
    header = "* tt input_step=1m\n.param vdd=1.2\n.param input_step=1m\n"
    deck = DECK.replace("v1 a 0 1\n", ".param input_step=0\n.param other=2\nv1 a 0 {input_step}\n")
    text = loop_ac.without_defaults(deck, loop_ac.set_names(header))
    assert ".param input_step" not in text and ".param other=2" in text and "{input_step}" in text


@pytest.mark.parametrize("args", [[], ["adc_dc"], ["stage_one_ac", "loops_ac"]])
def test_main_takes_one_loop_bench(args, capsys):
    assert loop_ac.main(args) == 2
    assert "usage" in capsys.readouterr().err


def test_each_loop_bench_has_its_deck():
    for bench in loop_ac.BENCHES:
        assert (loop_ac.spice.ROOT / "benches" / f"{bench}.sp").is_file()
