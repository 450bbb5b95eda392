import pytest

from isavex import blocks


@pytest.fixture
def signoff_files(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".lib /kit/cornerMOSlv.lib mos_tt_mismatch\n.option seed=4\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return header, netlist


def test_every_deck_runs_on_the_signoff_header_and_netlist(signoff_files):
    header, netlist = signoff_files
    text = blocks.prelude("loops")
    assert f".include {header}\n" in text
    assert f".include {netlist}\n" in text
    assert text.index(str(header)) < text.index(str(netlist))


def test_a_missing_header_or_netlist_fails(signoff_files, monkeypatch):
    header, _ = signoff_files
    header.unlink()
    with pytest.raises(blocks.BlockError):
        blocks.prelude("loops")
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(blocks.BlockError):
        blocks.prelude("loops")


def test_every_deck_is_run_and_the_drawn_stage_first():
    assert sorted(blocks.ORDER) == sorted(list(blocks.WANTED) + ["stage_one"])
    assert blocks.ORDER[0] == "stage_one"
