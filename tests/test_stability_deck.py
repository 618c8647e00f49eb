import sys
from collections import Counter
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import noise_shares  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SLICE = ROOT / "circuits" / "readout.spice"
CHANNEL = ROOT / "circuits" / "channel.spice"
DECK = ROOT / "benches" / "stability.sp"
BLOCKS = {"bias", "legs", "core", "injector", "feedback", "ota"}


class DeckError(ValueError):
    pass


# PARSING
def cards(path):
    return [line.lower() for line in noise_shares.cards(Path(path).read_text())]


def element(line):
    words = line.split()
    plain = [word for word in words if "=" not in word]
    parameters = tuple(sorted(word for word in words if "=" in word))
    return words[0], tuple(plain[1:]), parameters


def subcircuit(path, name):
    ports, body, inside = None, [], False
    for line in cards(path):
        words = line.split()
        if words[0] == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif words[0] == ".ends":
            inside = False
        elif inside and not words[0].startswith("."):
            body.append(element(line))
    if ports is None:
        raise DeckError(f"{path}: no {name} subcircuit")
    return ports, body


def slice_elements(path, channel_path=CHANNEL):
    """The slice with its one channel written out under the channel's own names."""
    _, body = subcircuit(path, "readout")
    channel_ports, channel_body = subcircuit(channel_path, "channel")
    found = []
    for name, nodes, parameters in body:
        if nodes[-1] != "channel":
            found.append((name, nodes, parameters))
            continue
        if len(nodes) - 1 != len(channel_ports):
            raise DeckError(f"{name}: not a channel instance of the expected form")
        nets = dict(zip(channel_ports, nodes[:-1]))
        for inner_name, inner_nodes, inner_parameters in channel_body:
            mapped = tuple(nets.get(node, node) for node in inner_nodes[:-1]) + inner_nodes[-1:]
            found.append((inner_name, mapped, inner_parameters))
    if not found:
        raise DeckError(f"{path}: no readout subcircuit")
    return found


def deck_elements(path):
    depth, found = 0, []
    for line in cards(path):
        words = line.split()
        depth += (words[0] == ".subckt") - (words[0] == ".ends")
        if depth == 0 and not words[0].startswith("."):
            found.append(element(line))
    return found


# COMPARISON
def probed(name, nodes, parameters):
    # The deck grounds vss at 0 and breaks the loop at the ota output.
    nodes = ["0" if node == "vss" else node for node in nodes]
    if nodes[-1] == "ota":
        nodes = ["ota_out" if node == "out" else node for node in nodes]
    return name, tuple(nodes), parameters


def differences(slice_path=SLICE, deck_path=DECK, channel_path=CHANNEL):
    expected = [probed(*item) for item in slice_elements(slice_path, channel_path)]
    if {item[1][-1] for item in expected} < BLOCKS:
        raise DeckError(f"{slice_path}: the slice lacks one of {sorted(BLOCKS)}")

    # probe pair and the deck's own drive sources
    nets = {node for item in expected for node in item[1][:-1]} - {"0"}
    probes = {("v", frozenset({"out", "ota_out"})), ("i", frozenset({"0", "out"}))}
    copied = []
    for item in deck_elements(deck_path):
        kind, terminals = item[0][0], frozenset(item[1][:2])
        if (kind, terminals) in probes:
            probes.discard((kind, terminals))
        elif kind not in "vi" or terminals & nets:
            copied.append(item)

    problems = [f"no probe {kind} between {' and '.join(sorted(terminals))}" for kind, terminals in probes]
    missing = Counter(expected) - Counter(copied)
    extra = Counter(copied) - Counter(expected)
    problems += [f"not in the deck: {' '.join(item[:1] + item[1] + item[2])}" for item in missing]
    problems += [f"not in the slice: {' '.join(item[:1] + item[1] + item[2])}" for item in extra]
    return problems


# CURRENT FILES
def test_deck_matches_the_slice():
    assert differences() == []


# EDITED COPIES
def edited(tmp_path, old, new):
    text = DECK.read_text()
    assert old in text
    path = tmp_path / "stability.sp"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, problem", [
    pytest.param("xwvbc vbc 0 cparasitic c=30f", "xwvbc vbc 0 cparasitic c=20f", "c=30f", id="changed load"),
    pytest.param("xinj row inj ibias_inj vdd 0 injector", "xinj row inj ibias_ota vdd 0 injector", "xinj", id="changed net"),
    pytest.param("xota vcm_local inm ota_out", "xota vcm_local inm out", "xota", id="probe bypassed"),
    pytest.param("Xvcm_isolation vcm vcm_local", "Xvcm_isolation vcm_local vcm", "xvcm_isolation", id="isolation reversed"),
    pytest.param("xwvcm vcm 0 cparasitic c=20f\n", "", "xwvcm", id="missing load"),
    pytest.param("xfb row inm out rst ibias_fb vdd 0 feedback\n", "", "xfb", id="missing block"),
    pytest.param("xwvcm vcm 0 cparasitic c=20f\n", "xwvcm vcm 0 cparasitic c=20f\nxwrow row 0 cparasitic c=250f\n", "xwrow", id="extra load"),
    pytest.param("* TIAN PROBE\n", "* TIAN PROBE\ncextra out 0 1p\n", "cextra", id="extra capacitor"),
    pytest.param("iprobe 0 out dc 0 ac 0\n", "", "no probe i", id="probe current missing"),
])
def test_edited_deck_fails(tmp_path, old, new, problem):
    problems = differences(deck_path=edited(tmp_path, old, new))
    assert problems and any(problem in text for text in problems), problems


def test_slice_line_change_is_caught(tmp_path):
    path = tmp_path / "readout.spice"
    path.write_text(SLICE.read_text().replace("xwvcm vcm vss cparasitic c=20f", "xwvcm vcm vss cparasitic c=40f"))
    assert any("c=20f" in text for text in differences(slice_path=path))


def test_missing_slice_fails(tmp_path):
    path = tmp_path / "readout.spice"
    path.write_text("* no subcircuit here\n")
    with pytest.raises(DeckError, match="no readout subcircuit"):
        differences(slice_path=path)
    with pytest.raises(FileNotFoundError):
        differences(slice_path=tmp_path / "absent.spice")


def test_channel_change_is_caught(tmp_path):
    path = tmp_path / "channel.spice"
    path.write_text(CHANNEL.read_text().replace("xinj row inj ibias_inj vdd vss injector", "xinj row inj ibias_fb vdd vss injector"))
    assert any("xinj" in text for text in differences(channel_path=path))
