"""Labels of the drawn comparator against the nets that the testbenches probe"""

import importlib.util
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELL = "sar_comparator"


def drawn_labels():
    spec = importlib.util.spec_from_file_location("draw_comparator", ROOT / "scripts" / "draw_comparator.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return set(module.LABELS)


def instances(text):
    """Names of the comparator instances in a netlist, with SPICE continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    names = set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1] == CELL:
            names.add(words[0].lower())
    return names


def probed_nets(text, local, nested):
    """Nets read inside a comparator: xNAME.net for an instance of this deck, and
    xPARENT.xNAME.net for one inside the core."""
    nets = set()
    for name, through_parent in [(name, False) for name in local] + [(name, True) for name in nested]:
        before = r"(?<=\.)" if through_parent else r"(?<![\w.])"
        for match in re.finditer(before + re.escape(name) + r"\.(\w+)", text, flags=re.IGNORECASE):
            nets.add(match.group(1).lower())
    return nets


def bench_probes():
    core = instances((ROOT / "spice" / "sar_adc_core.spice").read_text())
    probes = {}
    for deck in sorted((ROOT / "benches").rglob("*.sp")):
        text = deck.read_text()
        nets = probed_nets(text, instances(text), core)
        if nets:
            probes[deck.relative_to(ROOT).as_posix()] = nets
    return probes


def unlabelled(probes, labels):
    return {deck: sorted(nets - labels) for deck, nets in probes.items() if nets - labels}


def test_every_probed_comparator_net_is_labelled():
    labels = drawn_labels()
    probes = bench_probes()
    print(f"checked {sum(len(nets) for nets in probes.values())} probes in {len(probes)} decks against "
          f"{len(labels)} labels")
    assert unlabelled(probes, labels) == {}


def test_the_noise_bench_probes_are_found():
    probes = bench_probes()
    assert {"xp", "xn", "ap", "an"} <= probes["benches/comparator_noise.sp"]
    assert {"ap", "an"} <= probes["benches/model/trip_point.sp"]


def test_a_missing_label_is_reported():
    labels = drawn_labels() - {"ap"}
    missing = unlabelled(bench_probes(), labels)
    assert missing["benches/comparator_noise.sp"] == ["ap"]


def test_probes_of_other_instances_are_ignored():
    text = "xdut a b sar_sampler\nxcmp inp inn clk op on v vdd vss sar_comparator\n.save v(xdut.gate) v(xcmp.xp)\n"
    assert probed_nets(text, instances(text), set()) == {"xp"}
    nested = "xcore p n core\n.save v(xcore.xcmp.ap) v(xcmp.tail)\n"
    assert probed_nets(nested, set(), {"xcmp"}) == {"ap"}
