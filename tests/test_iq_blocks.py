"""The iq_blocks bench restates erdlo_loop with a meter on each block's supply pin: with the meters
shorted, its regulator must be cells/erdlo.spice's, device for device and net for net."""
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "cells" / "erdlo.spice"
DECK = ROOT / "benches" / "iq_blocks.sp"

# erdlo joins the loop's two gate nets, and the bench names the pins in lower case
PORTS = {"vbat": "vbat", "vss": "vss", "vout": "vout", "vref": "vref", "en": "en",
         "vga": "vg", "vgb": "vg"}
STIMULI = {"ren", "rref"}


def elements(lines):
    """(name, nodes, model or value) of each element line, lower case, comments and controls left out."""
    out = []
    for line in lines:
        words = line.split()
        if words and words[0][0].lower() in "xrcv":
            out.append((words[0].lower(), [w.lower() for w in words[1:-1]], words[-1].lower()))
    return out


def loop_elements(text):
    body = re.search(r"(?ims)^\.subckt erdlo_loop (.*?)$(.*?)^\.ends", text)
    ports = body.group(1).lower().split()
    assert ports == list(PORTS), f"erdlo_loop's ports are {ports}"
    return {(name, tuple(PORTS.get(n, n) for n in nodes), value)
            for name, nodes, value in elements(body.group(2).splitlines())}


def deck_elements(text):
    lines = re.sub(r"(?ims)^\.control\b.*?^\.endc\b", "", text).splitlines()[1:]
    found = elements(lines)
    merged = {nodes[1]: nodes[0] for name, nodes, value in found
              if name.startswith("vm_") and len(nodes) == 2 and value == "0"}
    return {(name, tuple(merged.get(n, n) for n in nodes), value)
            for name, nodes, value in found if name[0] != "v" and name not in STIMULI}


def difference(top_text, deck_text):
    top, deck = loop_elements(top_text), deck_elements(deck_text)
    return sorted(top - deck), sorted(deck - top)


def test_bench_regulator_is_the_top_level():
    assert difference(TOP.read_text(), DECK.read_text()) == ([], [])


def test_every_block_has_its_own_meter():
    deck = DECK.read_text()
    meters = re.findall(r"(?im)^(vm_\w+)\s+(\S+)\s+(\S+)\s+0\s*$", deck)
    assert sorted(m[0].lower() for m in meters) == ["vm_bias", "vm_div", "vm_drive", "vm_ea", "vm_pass",
                                                            "vm_sink"]
    for _, _, metered in meters:
        users = [ln for ln in deck.splitlines()
                 if ln and ln[0] not in "*." and metered in ln.split()[1:] and not ln.lower().startswith("vm_")]
        assert len(users) == 1, f"{metered} feeds {users}"


def test_a_block_missing_from_the_bench_is_found():
    # a gate-drive block added to the top level alone, and a wire load changed in the bench alone
    top = TOP.read_text().replace(".ends erdlo_loop", "xgd VBAT VSS VGA VOUT erdlo_gd\n.ends erdlo_loop")
    deck = DECK.read_text().replace("Cw_vg   vg_p   vss    200f", "Cw_vg   vg_p   vss    100f")
    missing, extra = difference(top, deck)
    assert ("xgd", ("vbat", "vss", "vg", "vout"), "erdlo_gd") in missing
    assert ("cw_vg", ("vg_p", "vss"), "100f") in extra
