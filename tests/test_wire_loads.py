"""Every net of the whole IP carries its wire load, and a run with SIGNOFF_WIREX set doubles it.

The whole IP is flattened from pll_top through ring, div and every leaf netlist xschem wrote;
each net other than the supplies must have a capacitor of value {cw} on it, so that wirex = 2
doubles the wire load everywhere a drawn layout would add it.
"""

import re
from pathlib import Path

import pytest

from benches import spicerun

ROOT = Path(__file__).resolve().parent.parent
SUPPLIES = {"VDD", "VSS", "0"}


def subcircuits(texts):
    """name -> (ports, element lines) from netlist texts; xschem's leaves have '**.subckt'."""
    found, current = {}, None
    for text in texts:
        lines = []
        for line in text.splitlines():
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        for line in lines:
            head = re.match(r"^\**\.subckt\s+(\S+)\s+(.*)$", line, re.I)
            if head:
                current = head[1]
                found[current] = ([p for p in head[2].split() if "=" not in p], [])
            elif re.match(r"^\**\.ends", line, re.I):
                current = None
            elif current and line[:1].isalpha():
                found[current][1].append(line.split())
    return found


def flat_nets(subs, name, ports=None, prefix=""):
    """(every flat net, the flat nets with a {cw} capacitor) of subcircuit name."""
    formal, elements = subs[name]
    mapping = dict(zip(formal, ports or formal))

    def net(local):
        return mapping.get(local, local if local in SUPPLIES else prefix + local)

    nets, loaded = set(), set()
    for words in elements:
        kind = words[0][0].upper()
        if kind == "X":
            pins = [w for w in words[1:] if "=" not in w]
            inner_nets, inner_loaded = flat_nets(subs, pins[-1], [net(p) for p in pins[:-1]],
                                                 f"{prefix}{words[0]}.")
            nets |= inner_nets
            loaded |= inner_loaded
            continue
        count = {"N": 4, "C": 2, "R": 2, "V": 2, "I": 2}.get(kind)
        if count is None:
            raise AssertionError(f"{name}: no rule for element {words[0]}")
        terminals = [net(w) for w in words[1:1 + count]]
        nets |= set(terminals)
        if kind == "C" and words[3] == "{cw}":
            loaded |= set(terminals) - SUPPLIES
    return nets, loaded


def whole_ip(top_text=None):
    leaves = sorted((ROOT / "build/netlist").glob("*.spice"))
    if not leaves:
        pytest.fail("no leaf netlists in build/netlist: run make netlists")
    texts = [path.read_text() for path in leaves]
    texts += [(ROOT / "spice" / f"{name}.spice").read_text() for name in ("ring", "div")]
    texts.append(top_text or (ROOT / "spice/pll_top.spice").read_text())
    return subcircuits(texts)


def unloaded(subs):
    nets, loaded = flat_nets(subs, "pll_top")
    return sorted(nets - loaded - SUPPLIES), len(nets - SUPPLIES)


def test_every_net_of_the_whole_ip_has_its_wire_load():
    missing, total = unloaded(whole_ip())
    assert total > 300, f"only {total} nets found: the flattening lost the leaves"
    assert missing == []


def test_a_removed_pin_load_is_found():
    top = (ROOT / "spice/pll_top.spice").read_text()
    assert "\nCpin_cal CAL VSS {cw}\n" in top
    missing, _ = unloaded(whole_ip(top.replace("\nCpin_cal CAL VSS {cw}\n", "\n")))
    assert missing == ["CAL"]


def test_a_ring_internal_net_without_load_is_found():
    subs = whole_ip()
    ports, elements = subs["ring_stage"]
    subs["ring_stage"] = (ports, [w for w in elements if w[0] != "CW2"])
    missing, _ = unloaded(subs)
    assert missing == ["Xring.X1.Y1", "Xring.X2.Y1", "Xring.X3.Y1"]


def test_deck_sets_wirex_after_the_header(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/n.spice")
    monkeypatch.delenv("SIGNOFF_WIREX", raising=False)
    assert ".param wirex" not in spicerun.deck("t", "V1 a 0 1")
    monkeypatch.setenv("SIGNOFF_WIREX", "2.0")
    lines = spicerun.deck("t", "V1 a 0 1").splitlines()
    header = lines.index('.include "/h.spice"')
    assert lines[header + 1:header + 3] == [".param wirex=2", ".param cw={cwire*cscale*wirex}"]
    assert lines[header + 3] == '.include "/n.spice"'


@pytest.mark.parametrize("text", ["two", "", "0", "-1", "nan", "inf"])
def test_a_garbled_wirex_fails(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_HEADER", "/h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/n.spice")
    monkeypatch.setenv("SIGNOFF_WIREX", text)
    with pytest.raises(spicerun.SimulationFailed):
        spicerun.deck("t", "V1 a 0 1")
