import dataclasses
from pathlib import Path

import pytest

from cimeta.liberty import read
from cimeta.liberty_cut import cut_cells

CASE = Path(__file__).parent / "cases" / "liberty" / "cut.lib"
CELLS = ["cimeta_case__inv_1", "cimeta_case__buf_1", "cimeta_case__dfxtp_1"]


@pytest.fixture(scope="module")
def whole():
    return read(CASE)


def narrowed(library, names):
    return dataclasses.replace(library, cells=[cell for cell in library.cells if cell.name in names])


def garbled(tmp_path, old, new):
    text = CASE.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "garbled.lib"
    path.write_text(text.replace(old, new))
    return path


# CUTS

@pytest.mark.parametrize("names", [["cimeta_case__buf_1"], ["cimeta_case__inv_1", "cimeta_case__dfxtp_1"], CELLS])
def test_cut_reads_as_the_whole_file_narrowed_to_its_cells(whole, tmp_path, names):
    cut = tmp_path / "cut.lib"
    assert cut_cells(CASE, names, cut) == CELLS
    assert read(cut) == narrowed(whole, names)


def test_names_in_either_order_give_the_same_cut_in_file_order(tmp_path):
    first, second = tmp_path / "first.lib", tmp_path / "second.lib"
    cut_cells(CASE, ["cimeta_case__inv_1", "cimeta_case__dfxtp_1"], first)
    cut_cells(CASE, ["cimeta_case__dfxtp_1", "cimeta_case__inv_1"], second)
    assert first.read_text() == second.read_text()
    assert [cell.name for cell in read(first).cells] == ["cimeta_case__inv_1", "cimeta_case__dfxtp_1"]


def test_cut_keeps_the_header_and_braces_in_strings_and_comments(tmp_path):
    cut = tmp_path / "cut.lib"
    cut_cells(CASE, ["cimeta_case__buf_1"], cut)
    text = cut.read_text()
    header = CASE.read_text().split("\n", 1)[1].split("    cell (")[0]
    assert text.startswith(header)
    assert 'cell_description : "a buffer } drawn { twice";' in text
    assert "cimeta_case__inv_1" not in text and "cimeta_case__dfxtp_1" not in text
    assert text.endswith("    }\n\n}\n")


def test_cell_not_in_the_file_fails(tmp_path):
    cut = tmp_path / "cut.lib"
    with pytest.raises(ValueError, match=r"cut\.lib: no cell cimeta_case__nand2_1 in library"):
        cut_cells(CASE, ["cimeta_case__inv_1", "cimeta_case__nand2_1"], cut)
    assert not cut.exists()


# GARBLED FILES

@pytest.mark.parametrize("old, new, message", [
    ("            }\n        }\n    }\n\n    cell (cimeta_case__buf_1)", "            }\n        }\n\n    cell (cimeta_case__buf_1)",
     r"garbled\.lib:2: group library \(cimeta_case__tt_025C_1v80\) is never closed"),
    ("            function : \"(A)\";\n        }\n", "            function : \"(A)\";\n        }\n        }\n    }\n",
     r"garbled\.lib:58: a closing brace with no group open"),
    ("    }\n\n    cell (\"cimeta_case__dfxtp_1\")", "    }\n}\n\n    cell (\"cimeta_case__dfxtp_1\")",
     r"garbled\.lib:59: a second top-level group after the library"),
    ("\n}\n", "\n}\n}\n", r"garbled\.lib:77: a closing brace with no group open"),
    ('cell_description : "a buffer } drawn { twice";', 'cell_description : "a buffer } drawn { twice;',
     r"garbled\.lib:47: a string that is never closed"),
    ("capacitance : 0.0023; /* { */", "capacitance : 0.0023; /* { ", r"garbled\.lib:26: a comment that is never closed"),
    ("    cell (cimeta_case__buf_1) {", "    cell cimeta_case__buf_1 {",
     r"garbled\.lib:45: a brace opens a group with no name \(NAME\) ahead of it"),
])
def test_garbled_file_fails_naming_its_line(tmp_path, old, new, message):
    with pytest.raises(ValueError, match=message):
        cut_cells(garbled(tmp_path, old, new), ["cimeta_case__inv_1"], tmp_path / "cut.lib")


def test_file_without_a_library_group_fails(tmp_path):
    path = tmp_path / "cells.lib"
    path.write_text(CASE.read_text().split("\n    cell (cimeta_case__buf_1) {")[0].split("\n\n", 1)[1] + "\n")
    with pytest.raises(ValueError, match=r"cells\.lib:1: a top-level cell group where only a library belongs"):
        cut_cells(path, ["cimeta_case__inv_1"], tmp_path / "cut.lib")


@pytest.mark.parametrize("text", ["", "/* nothing but a comment */\n"])
def test_empty_file_fails(tmp_path, text):
    path = tmp_path / "empty.lib"
    path.write_text(text)
    with pytest.raises(ValueError, match=r"empty\.lib: no library group"):
        cut_cells(path, ["cimeta_case__inv_1"], tmp_path / "cut.lib")


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match=r"absent\.lib: no such Liberty file"):
        cut_cells(tmp_path / "absent.lib", ["cimeta_case__inv_1"], tmp_path / "cut.lib")
