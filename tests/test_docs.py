# Tests of the documents' links and ports

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DATASHEET = ROOT / "doc" / "datasheet.rst"


def image_paths(text):
    return re.findall(r"^\.\. (?:image|figure):: *(\S+)", text, re.MULTILINE)


def module_ports(text, module):
    header = re.search(rf"module {module}\b.*?\)\s*\((.*?)\);", text, re.DOTALL)
    assert header, f"no port list of {module}"
    return re.findall(r"\b(?:input|output|inout)\s+logic\s*(?:\[[^\]]*\]\s*)?(\w+)", header.group(1))


def named_ports(text):
    named = set(re.findall(r"``(\w+)", text))
    for stem, first, last in re.findall(r"``([a-z_]+)(\d+)`` to ``\1(\d+)``", text):
        low, high = sorted((int(first), int(last)))
        named |= {f"{stem}{index}" for index in range(low, high + 1)}
    return named


def subckt_ports(text, name):
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith(f".subckt {name} "))
    words = lines[start].split()[2:]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        words += line[1:].split()
    return words


def test_readers_find_images_ports_and_ranges():
    text = ".. image:: img/a.png\n   :width: 100\n\n.. figure:: ../runs/b.png\n"
    assert image_paths(text) == ["img/a.png", "../runs/b.png"]
    source = "module m #(parameter int N = 1) (\n    input  logic [3:0] a,\n    output logic b\n);\n"
    assert module_ports(source, "m") == ["a", "b"]
    assert subckt_ports(".subckt x a b\n+ c d\nR1 a b 1\n", "x") == ["a", "b", "c", "d"]
    assert named_ports("``c5`` to ``c3`` and ``on0`` to ``on2``") == {"c5", "c4", "c3", "on0", "on1", "on2"}
    assert "c1" not in named_ports("``c5`` to ``c3``, ``s3`` to ``b0``")
    with pytest.raises(AssertionError):
        module_ports("module other (input logic a);", "m")
    with pytest.raises(StopIteration):
        subckt_ports(".subckt other a b\n", "x")


def test_every_image_of_the_documents_exists():
    documents = sorted((ROOT / "doc").glob("*.rst"))
    assert DATASHEET in documents
    for document in documents:
        paths = image_paths(document.read_text())
        print(f"{document.name}: {len(paths)} images")
        for path in paths:
            assert (document.parent / path).is_file(), f"{document.name} names {path}, which does not exist"


def test_datasheet_names_every_port_of_the_logic_and_the_core():
    text = DATASHEET.read_text()
    logic = module_ports((ROOT / "rtl" / "spilc_top.sv").read_text(), "spilc_top")
    core = subckt_ports((ROOT / "spice" / "spilc_core.sp").read_text(), "spilc_core")
    print(f"spilc_top {len(logic)} ports, spilc_core {len(core)} ports")
    assert len(logic) > 20 and len(core) > 20
    named = named_ports(text)
    missing = [port for port in logic + core if port not in named]
    assert not missing, f"the datasheet does not name {missing}"
