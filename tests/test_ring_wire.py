# ----------------------------------------------------------------------
# test_ring_wire.py  ring netlist and its wire-estimate wrapper
# ----------------------------------------------------------------------
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RING = ROOT / "build" / "xschem" / "ring.spice"
WIRE = ROOT / "spice" / "ring_wire.spice"


def cards(text):
    """SPICE cards with their continuation lines joined, comments dropped."""
    joined = []
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def subckt(text, name):
    """Ports and body cards of one subcircuit."""
    body, ports = None, None
    for card in cards(text):
        words = card.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, body = [word for word in words[2:] if "=" not in word and word != "params:"], []
        elif words[0].lower() == ".ends" and body is not None:
            return ports, body
        elif body is not None:
            body.append(card)
    raise ValueError(f"no subcircuit {name}")


def ring_nets(ports, body):
    nets = set(ports)
    for card in body:
        nets.update(word for word in card.split()[1:] if "=" not in word)
    return nets


def inner_nets(body):
    """Nets of the instance x0 named by hierarchical name."""
    return [word[3:] for card in body for word in card.split()[1:3] if word.startswith("x0.")]


def missing(wire_text, ring_text):
    ports, body = subckt(ring_text, "ring")
    nets = ring_nets(ports, body)
    return [net for net in inner_nets(subckt(wire_text, "ring_wire")[1]) if net not in nets]


@pytest.fixture(scope="module")
def ring_text():
    if not RING.is_file():
        pytest.fail(f"{RING} missing: run make netlists")
    return RING.read_text()


def test_ring_holds_no_ideal_element(ring_text):
    _, body = subckt(ring_text, "ring")
    assert not [card for card in body if card[0] in "cCrRlLvViIeEgGfFhHbB"]


def test_every_estimate_lands_on_a_ring_net(ring_text):
    assert missing(WIRE.read_text(), ring_text) == []
    assert len(inner_nets(subckt(WIRE.read_text(), "ring_wire")[1])) >= 7


def test_a_renamed_net_is_caught(ring_text):
    renamed = WIRE.read_text().replace("x0.stage[3]", "x0.stage3")
    assert missing(renamed, ring_text) == ["stage3"]


def test_wrapper_passes_every_port_in_order(ring_text):
    ring_ports, _ = subckt(ring_text, "ring")
    ports, body = subckt(WIRE.read_text(), "ring_wire")
    instance = next(card.split() for card in body if card.split()[0] == "x0")
    assert instance[-1] == "ring"
    assert len(ports) == len(ring_ports) == 144
    assert instance[1:-1] == ports


def test_node_estimate_is_a_parameter():
    text = WIRE.read_text()
    assert re.search(r"params:\s*cnode=\S+f", text)
    nodes = [card for card in cards(text) if re.match(r"cnode\d", card)]
    assert len(nodes) == 7 and all("{wires*cnode}" in card for card in nodes)


def test_garbled_wrapper_fails(ring_text):
    with pytest.raises(ValueError):
        missing("* nothing here\n", ring_text)
