import re
from pathlib import Path

import pytest

SPICE = Path(__file__).resolve().parent.parent / "spice"


def subcircuit(text, name):
    """Port list and devices of one subcircuit, continuation lines joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    body = None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            body = {"ports": [word.lower() for word in words[2:]], "devices": []}
        elif body is not None and words[0].lower() == ".ends":
            return body
        elif body is not None:
            body["devices"].append(device(words))
    raise ValueError(f"no complete subcircuit {name}")


def device(words):
    nodes = [word.lower() for word in words[1:] if "=" not in word]
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = float(value)
    return {"name": words[0].lower(), "nodes": nodes, "params": params}


def differences(first, second):
    found = []
    if first["ports"] != second["ports"]:
        found.append(f"ports {first['ports']} against {second['ports']}")
    if len(first["devices"]) != len(second["devices"]):
        found.append(f"{len(first['devices'])} devices against {len(second['devices'])}")
    for one, other in zip(first["devices"], second["devices"]):
        if one != other:
            found.append(f"{one} against {other}")
    return found


def follower_device(body):
    found = [entry for entry in body["devices"] if entry["name"] == "xin"]
    assert len(found) == 1, f"{len(found)} follower devices named xin"
    return found[0]


def test_replica_follower_device_is_the_network_followers():
    # The replica's load hangs on the receptor load reference rather than the slow isf line, so
    # only the follower device itself must match.
    network = subcircuit((SPICE / "network.spice").read_text(), "network_follower")
    level = subcircuit((SPICE / "level.spice").read_text(), "level_follower")
    assert follower_device(network) == follower_device(level)
    assert level["ports"][:2] == network["ports"][:2] == ["in", "out"]


def test_a_changed_length_is_found():
    text = (SPICE / "network.spice").read_text()
    network = subcircuit(text, "network_follower")
    load = next(entry for entry in network["devices"] if entry["name"] == "xload")
    line = next(line for line in text.splitlines() if line.startswith("xload "))
    planted = text.replace(line, re.sub(r"\bl=\S+", f"l={load['params']['l'] / 2:g}", line))
    changed = subcircuit(planted, "network_follower")
    assert len(differences(network, changed)) == 1


def test_a_swapped_node_is_found():
    text = (SPICE / "network.spice").read_text()
    network = subcircuit(text, "network_follower")
    line = next(line for line in text.splitlines() if line.startswith("xin "))
    planted = text.replace(line, line.replace(" in out ", " out in ", 1))
    assert differences(network, subcircuit(planted, "network_follower"))


def test_a_missing_device_is_found():
    text = (SPICE / "network.spice").read_text()
    network = subcircuit(text, "network_follower")
    line = next(line for line in text.splitlines() if line.startswith("xload "))
    planted = text.replace(line + "\n", "")
    assert differences(network, subcircuit(planted, "network_follower"))


def test_a_missing_subcircuit_fails():
    with pytest.raises(ValueError):
        subcircuit((SPICE / "network.spice").read_text(), "level_follower")
