"""The netlists' house rules, read from cells/*.spice: every transistor a 5 V device
(g5v0d10v5) with its junction areas and perimeters, every resistor and capacitor inside a leaf
cell the kit's, and each device, or each run of devices one after another, with a comment just above it (the
reason for its size).
Plain C and R lines are allowed only in the top level's wire-load groups."""
import re
from pathlib import Path

import pytest

CELLS = Path(__file__).resolve().parents[1] / "cells"
LEAVES = ["erdlo_bias", "erdlo_ea", "erdlo_drive", "erdlo_pass", "erdlo_div", "erdlo_sink"]


def device_lines(text):
    """(line, previous non-continuation line) of each instance line, continuations joined."""
    out, prev, lines = [], "", text.splitlines()
    for i, line in enumerate(lines):
        if line.startswith("+") or not line.strip():
            continue
        full = line
        j = i + 1
        while j < len(lines) and lines[j].startswith("+"):
            full += " " + lines[j][1:]
            j += 1
        if re.match(r"[XxCcRrMmDdLlVvIiEeGgFfHhBbSsWw]", full):
            out.append((full, prev))
        prev = full
    return out



KIT = {"sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5",
       "sky130_fd_pr__res_high_po", "sky130_fd_pr__cap_mim_m3_1"}


def problems(text):
    """What breaks the house rules in a leaf cell's text; empty if nothing does."""
    devices = device_lines(text)
    lines = {d for d, _ in devices}
    found = [] if devices else ["no devices"]
    for line, prev in devices:
        model = re.search(r"sky130_fd_pr__\w+", line)
        if not model or model.group(0) not in KIT:
            found.append(f"not a 5 V device, res_high_po or cap_mim_m3_1: {line}")
            continue
        if "fet" in model.group(0):
            found += [f"no {key}: {line}" for key in ("ad", "as", "pd", "ps")
                      if not re.search(rf"\b{key}\s*=\s*[0-9.]+", line, re.I)]
        if not (prev.lstrip().startswith("*") or prev in lines):
            found.append(f"no comment above {line.split()[0]} or its group of devices")
    return found


@pytest.mark.parametrize("cell", LEAVES)
def test_leaf_cells_keep_the_house_rules(cell):
    assert problems((CELLS / f"{cell}.spice").read_text()) == []


@pytest.mark.parametrize("bad, words", [
    ("* a size\nXM1 d g s b sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 pd=2.58 ps=2.58\n", "no as"),
    ("* a size\nXM1 d g s b sky130_fd_pr__nfet_01v8 W=1 L=1 ad=1 as=1 pd=1 ps=1\n", "not a 5 V"),
    ("XM1 d g s b sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=1 as=1 pd=1 ps=1\n", "no comment"),
    ("* a size\nR1 a b 10k\n", "not a 5 V"),
    ("* nothing here\n", "no devices"),
])
def test_rules_catch_planted_breaks(bad, words):
    assert any(words in p for p in problems(bad))


def test_top_level_has_only_blocks_and_wire_loads():
    text = (CELLS / "erdlo.spice").read_text()
    for line, _ in device_lines(text):
        first = line.split()[0]
        if first[0] in "xX":
            assert line.split()[-1] in LEAVES + ["erdlo_loop"], line
        else:
            assert first[0] in "CcRr" and first[1] == "w", f"not a wire load: {line}"
