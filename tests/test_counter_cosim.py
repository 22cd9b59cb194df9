"""Tests of the counter's co-simulation and the decoder of its outputs, on a pattern with known counts."""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
DECK = ROOT / "benches/blocks/counter_cosim.spice"
LIBRARY = ROOT / "build/cosim/ricora_counter_cosim.so"


def run_deck(folder, root):
    """The block deck at the typical corner, with the kit's models and $ROOT filled in, as sign-off does."""
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    library = folder / "counter.spice"
    library.write_text((ROOT / "benches/lib/counter.spice").read_text().replace("$ROOT", str(root)))
    text = DECK.read_text().replace("$ROOT/benches/lib/counter.spice", str(library))
    lines = text.replace("$ROOT", str(root)).replace("$PDK_ROOT", os.environ["PDK_ROOT"]).split("\n")
    deck = folder / "counter_cosim.spice"
    deck.write_text("\n".join([lines[0], f".lib {kit} tt", ".temp 27", ".option method=gear reltol=1e-4", *lines[1:]]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=600)
    return done.stdout + done.stderr


def test_known_pattern_decodes_without_mismatch(tmp_path):
    assert LIBRARY.is_file(), "build the library first with make cosim"
    output = run_deck(tmp_path, ROOT)
    found = [float(value) for value in re.findall(r"(?m)^counter_mismatches = (\S+)", output)]
    assert found == [0.0], output[-2000:]


def test_missing_library_fails(tmp_path):
    output = run_deck(tmp_path, tmp_path)
    assert "failed to load" in output
    found = [float(value) for value in re.findall(r"(?m)^counter_mismatches = (\S+)", output)]
    assert 0.0 not in found
