"""Nets that the benches read inside sar_sampler against the drawing's labels"""

import importlib.util
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def drawing_labels():
    spec = importlib.util.spec_from_file_location("draw_sampler", ROOT / "scripts" / "draw_sampler.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return set(module.LABELS)


def sampler_nets(text):
    """Inner nets that a deck reads through its sar_sampler instances, as {instance.net}."""
    instances = [line.split()[0] for line in text.splitlines()
                 if line.split() and line.split()[-1] == "sar_sampler" and line[0].lower() == "x"]
    nets = set()
    for instance in instances:
        nets |= {f"{instance}.{net}" for net in re.findall(rf"\b{re.escape(instance)}\.(\w+)", text)}
    return nets


def test_sampler_nets_are_found_in_a_deck():
    deck = "xsp vinp top_p sample sample_b vdd vss sar_sampler\nlet a = v(xsp.gate) - v(xsp.boost)\n"
    assert sampler_nets(deck) == {"xsp.gate", "xsp.boost"}


def test_every_net_read_inside_the_sampler_is_labelled():
    labels = drawing_labels()
    print(f"draw_sampler.py labels {len(labels)} nets")
    read = set()
    for deck in sorted((ROOT / "benches").glob("*.sp")):
        nets = sampler_nets(deck.read_text())
        if nets:
            print(f"{deck.name} reads {len(nets)} sampler nets")
        read |= {(deck.name, name) for name in nets}
    assert read, "no bench reads a net inside sar_sampler"
    missing = sorted(f"{deck}: {name}" for deck, name in read if name.split(".", 1)[1] not in labels)
    assert not missing, f"nets read but not labelled by draw_sampler.py: {missing}"
