import sys
from collections import Counter
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import noise_shares  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
ARRAY = ROOT / "circuits" / "array.spice"
CHANNEL = ROOT / "circuits" / "channel.spice"
DECK = ROOT / "benches" / "array_stability.sp"
CHANNELS = 4


class DeckError(ValueError):
    pass


# PARSING
def subcircuit(path, name):
    ports, body, inside = None, [], False
    for line in noise_shares.cards(Path(path).read_text()):
        words = line.lower().split()
        if words[0] == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif words[0] == ".ends":
            inside = False
        elif inside:
            body.append(line.lower())
    if ports is None:
        raise DeckError(f"{path}: no {name} subcircuit")
    return ports, body


def element(line):
    words = line.split()
    plain = [word for word in words[1:] if "=" not in word]
    return words[0], plain[:-1], plain[-1], tuple(sorted(word for word in words if "=" in word))


def deck_elements(path):
    depth, found = 0, []
    for line in noise_shares.cards(Path(path).read_text()):
        words = line.lower().split()
        depth += (words[0] == ".subckt") - (words[0] == ".ends")
        if depth == 0 and not words[0].startswith("."):
            name, nodes, model, parameters = element(line.lower())
            found.append((name, tuple(nodes + [model]), parameters))
    return found


# FLATTENING
def flattened(array_path=ARRAY, channel_path=CHANNEL):
    """The array as the deck must hold it: vss at 0, channel 0's output on out, each channel's
    own elements and inner nets suffixed _K, and each OTA driving ota_out_K."""
    ports, body = subcircuit(array_path, "array")
    channel_ports, channel_body = subcircuit(channel_path, "channel")
    top = {port: port for port in ports} | {"vss": "0", "out0": "out"}
    found, channels = [], 0
    for line in body:
        name, nodes, model, parameters = element(line)
        nodes = [top.get(node, node) for node in nodes]
        if model != "channel":
            found.append((name, tuple(nodes + [model]), parameters))
            continue
        index = name.removeprefix("xchannel")
        if len(nodes) != len(channel_ports) or not index.isdigit():
            raise DeckError(f"{name}: not a channel instance of the expected form")
        channels += 1
        nets = dict(zip(channel_ports, nodes))
        for inner in channel_body:
            inner_name, inner_nodes, inner_model, inner_parameters = element(inner)
            mapped = [nets.get(node, f"{node}_{index}") for node in inner_nodes]
            if inner_model == "ota":
                mapped = [f"ota_out_{index}" if node == nets["out"] else node for node in mapped]
            found.append((f"{inner_name}_{index}", tuple(mapped + [inner_model]), inner_parameters))
    if channels != CHANNELS:
        raise DeckError(f"{array_path}: {channels} channels, not {CHANNELS}")
    return found


def differences(array_path=ARRAY, channel_path=CHANNEL, deck_path=DECK):
    expected = flattened(array_path, channel_path)
    outputs = ["out"] + [f"out{k}" for k in range(1, CHANNELS)]
    probes = {(f"vprobe_{k}", (out, f"ota_out_{k}")) for k, out in enumerate(outputs)}
    probes |= {(f"iprobe_{k}", ("0", out)) for k, out in enumerate(outputs)}
    nets = {node for item in expected for node in item[1][:-1]} - {"0"}
    copied = []
    for item in deck_elements(deck_path):
        if (item[0], item[1][:2]) in probes:
            probes.discard((item[0], item[1][:2]))
        elif item[0][0] not in "vi" or set(item[1][:2]) & nets:
            copied.append(item)
    problems = [f"no probe {name} between {' and '.join(nodes)}" for name, nodes in sorted(probes)]
    missing = Counter(expected) - Counter(copied)
    extra = Counter(copied) - Counter(expected)
    problems += [f"not in the deck: {' '.join((item[0],) + item[1] + item[2])}" for item in missing]
    problems += [f"not in the array: {' '.join((item[0],) + item[1] + item[2])}" for item in extra]
    return problems


# CURRENT FILES
def test_deck_matches_the_array():
    assert differences() == []


# EDITED COPIES
def edited(tmp_path, path, old, new):
    text = path.read_text()
    assert old in text
    copy = tmp_path / path.name
    copy.write_text(text.replace(old, new, 1))
    return copy


@pytest.mark.parametrize("old, new, problem", [
    pytest.param("xwvbc3 vbc 0 cparasitic c=30f", "xwvbc3 vbc 0 cparasitic c=20f", "c=30f", id="changed load"),
    pytest.param("xinj_2 row2 inj2 ibias_inj2", "xinj_2 row2 inj2 ibias_inj1", "xinj_2", id="other channel's leg"),
    pytest.param("xota_1 vcm_local_1 inm_1 ota_out_1", "xota_1 vcm_local_1 inm_1 out1", "xota_1", id="probe bypassed"),
    pytest.param("xfb_3 row3 inm_3 out3 rst_line ibias_fb3 vdd 0 feedback\n", "", "xfb_3", id="missing block"),
    pytest.param("iprobe_2 0 out2 dc 0 ac 0\n", "", "no probe iprobe_2", id="probe current missing"),
    pytest.param("* MODE\n", "* MODE\ncextra out1 0 1p\n", "cextra", id="extra capacitor"),
])
def test_edited_deck_fails(tmp_path, old, new, problem):
    problems = differences(deck_path=edited(tmp_path, DECK, old, new))
    assert problems and any(problem in text for text in problems), problems


def test_channel_change_is_caught(tmp_path):
    path = edited(tmp_path, CHANNEL, "xinj row inj ibias_inj vdd vss injector", "xinj row inj ibias_fb vdd vss injector")
    assert any("xinj_0" in text for text in differences(channel_path=path))


def test_array_change_is_caught(tmp_path):
    path = edited(tmp_path, ARRAY, "xwsel5 sel5_line vss cparasitic c=72f", "xwsel5 sel5_line vss cparasitic c=90f")
    assert any("xwsel5" in text for text in differences(array_path=path))


def test_missing_subcircuit_fails(tmp_path):
    path = tmp_path / "array.spice"
    path.write_text("* no subcircuit here\n")
    with pytest.raises(DeckError, match="no array subcircuit"):
        differences(array_path=path)
    with pytest.raises(FileNotFoundError):
        differences(channel_path=tmp_path / "absent.spice")


def test_dropped_channel_fails(tmp_path):
    text = ARRAY.read_text()
    start = text.index("xchannel3 ")
    end = text.index("\n", text.index("\n+", start) + 1) + 1
    path = tmp_path / "array.spice"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(DeckError, match="3 channels"):
        differences(array_path=path)
