"""The transistor-loop decks take a drawn block from the cells and not again from its schematic."""

from pathlib import Path

from model import lockrun


def write_body(folder):
    body = Path(folder, "body.sp")
    body.write_text("title\n.include circuits/quadgen.sp\nxq a b quadgen\n.end\n")
    return body


def test_schematic_included_when_the_cells_lack_the_block(tmp_path):
    netlist = Path(tmp_path, "cells.spice")
    netlist.write_text(".subckt div2 a b\n.ends\n")
    text = lockrun.deck(write_body(tmp_path), "header.spice", netlist, {}, ["run"])
    assert f".include {lockrun.ROOT / 'circuits/quadgen.sp'}" in text


def test_extracted_block_replaces_the_schematic(tmp_path):
    netlist = Path(tmp_path, "cells.spice")
    netlist.write_text("* flat\n.SUBCKT quadgen a b\n.ends quadgen\n.subckt div2 a b\n.ends\n")
    text = lockrun.deck(write_body(tmp_path), "header.spice", netlist, {}, ["run"])
    assert "circuits/quadgen.sp comes with the cells" in text
    assert "quadgen.sp\n" not in text.replace("comes with the cells", "")


def test_missing_netlist_keeps_every_include(tmp_path):
    text = lockrun.deck(write_body(tmp_path), "header.spice", Path(tmp_path, "none.spice"), {}, ["run"])
    assert "circuits/quadgen.sp" in text and "comes with the cells" not in text
