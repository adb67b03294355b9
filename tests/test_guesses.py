# ==============================================================================
# test_guesses.py    Operating-point guesses name nodes that exist
# ==============================================================================
# A guess on a node that does not exist is only a warning in ngspice, and the
# operating point then falls back to gmin stepping unseen, so every guessed
# node is followed down the deck's hierarchy to a subcircuit that has it.

import re
from pathlib import Path

import pytest

from benches import model as model_bench

ROOT = Path(__file__).resolve().parents[1]

INCLUDE  = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", re.MULTILINE)
SUBCKT   = re.compile(r"^\.subckt\s+(\S+)\s+(.*?)$(.*?)^\.ends", re.MULTILINE | re.DOTALL | re.IGNORECASE)
NODESET  = re.compile(r"v\(([^)]+)\)\s*=")


def elements(lines):
    """Nodes and instances of element lines, an instance's cell being its last
    word before the parameters."""
    nodes, instances = set(), {}
    for line in lines:
        if not line or line[0] in "*.+":
            continue
        words = [word for word in line.split() if "=" not in word]
        if words[0].lower().startswith("x"):
            instances[words[0]] = words[-1]
            nodes.update(words[1:-1])
        else:
            nodes.update(words[1:3])
    return nodes, instances


def subcircuits(text):
    """Each subcircuit's nodes, its ports among them, and instances."""
    found = {}
    for name, ports, body in SUBCKT.findall(text):
        nodes, instances = elements(body.splitlines())
        found[name] = (nodes | set(ports.split()), instances)
    return found


def top_level(text):
    """Nodes and instances of the deck outside its subcircuits and control block."""
    text = SUBCKT.sub("", text)
    text = re.sub(r"^\.control.*?^\.endc", "", text, flags=re.MULTILINE | re.DOTALL)
    return elements(text.splitlines())


def resolve(path, nodes, instances, cells):
    *steps, leaf = path.split(".")
    for step in steps:
        if step not in instances:
            return f"no instance {step}"
        cell = instances[step]
        if cell not in cells:
            return f"no subcircuit {cell}"
        nodes, instances = cells[cell]
    return None if leaf in nodes else f"no node {leaf}"


def expanded(text):
    """The deck with its project includes read in, and the cells that signoff
    gives the model's decks taken from circuits/."""
    def read(match):
        return (ROOT / match.group(1)).read_text()
    cells = "\n".join(path.read_text() for path in sorted(ROOT.glob("circuits/*.spice")))
    text = text.replace(".include $SIGNOFF_NETLIST", cells).replace(".include $SIGNOFF_HEADER", "")
    return INCLUDE.sub(read, text)


def guessed_decks():
    decks = sorted(ROOT.glob("benches/*.sp")) + sorted(ROOT.glob("benches/model/*.sp"))
    texts = {deck.relative_to(ROOT).as_posix(): deck.read_text() for deck in decks}
    for channel in ("ch1", "ch2"):
        for name in model_bench.DECKS:
            text = model_bench.for_channel(texts[f"benches/model/{name}.sp"], channel,
                                           model_bench.LP_CAPACITORS.get(name, ()))
            texts[f"benches/model/{name}.sp for {channel}"] = text
    return {name: text for name, text in texts.items() if "benches/guess.sp" in text}


DECKS = guessed_decks()


def test_decks_have_guesses():
    assert {"benches/channel_thd.sp", "benches/bank_thd_ch2.sp", "benches/bank_ac.sp",
            "benches/bank_psrr.sp", "benches/ota_offset.sp", "benches/model/dc.sp for ch2"} <= set(DECKS)


@pytest.mark.parametrize("name", sorted(DECKS))
def test_every_guess_names_a_node(name):
    text = expanded(DECKS[name])
    cells = subcircuits(text)
    nodes, instances = top_level(text)
    guessed = [node for line in text.splitlines() if line.lower().startswith(".nodeset")
               for node in NODESET.findall(line)]
    assert guessed, f"{name} includes guess.sp but guesses no node"
    missing = {node: why for node in guessed if (why := resolve(node, nodes, instances, cells))}
    assert not missing, f"{name}: {missing}"


def test_a_wrong_name_is_found():
    text = expanded(DECKS["benches/bank_thd_ch2.sp"]).replace("v(xdut.xbiquad.xq.s1)", "v(xdut.xbiquad.xq.s9)")
    cells = subcircuits(text)
    nodes, instances = top_level(text)
    assert resolve("xdut.xbiquad.xq.s9", nodes, instances, cells) == "no node s9"
    assert resolve("xdut.xbiquad.xz.s1", nodes, instances, cells) == "no instance xz"
