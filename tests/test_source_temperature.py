"""Noise figure with the source at 290 K, through ngspice and the noise post"""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import post_runner

ROOT = Path(__file__).parent.parent
CASE = ROOT / "tests" / "cases" / "pads_hot_noise.sp"

# 10 dB pads, 100 K above the circuit
LOSS = 10 ** (10 / 10)
PAD_OFFSET = 100.0


def expected_db(circuit_celsius):
    """1 + (L - 1) T_pad / 290 for a matched pad of loss L at T_pad."""
    pad_kelvin = circuit_celsius + 273.15 + PAD_OFFSET
    return 10 * np.log10(1 + (LOSS - 1) * pad_kelvin / 290)


def run_case(folder, circuit_celsius):
    """Run the pad case at one circuit temperature and return the post's noise figure."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    text = CASE.read_text()
    lines = re.findall(r"(?m)^\.temp .*$", text)
    if len(lines) != 1:
        pytest.fail(f"{CASE.name} must hold one .temp line, holds {len(lines)}")
    deck = folder / CASE.name
    deck.write_text(text.replace(lines[0], f".temp {circuit_celsius}"))

    print(f"running {CASE.name} at {circuit_celsius} C")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"ngspice failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    if f"TEMP = {float(circuit_celsius):.6f}" not in result.stdout:
        pytest.fail(f"ngspice did not report a run at {circuit_celsius} C")

    # same post as the noise benches, 2.40 to 2.48 GHz
    post, figures = post_runner.run_post("post_noise.py", folder, "24")
    if post.returncode != 0:
        pytest.fail(f"post_noise failed: {post.stdout}{post.stderr}")
    if len(re.findall(r"^nf_db = (\S+)$", post.stdout, re.M)) != 1:
        pytest.fail(f"post_noise printed no single nf_db: {post.stdout}")
    return figures["nf_db"]


@pytest.mark.parametrize("circuit_celsius", [-40, 85])
def test_hot_pads_read_with_the_source_at_290_k(tmp_path, circuit_celsius):
    figure = run_case(tmp_path, circuit_celsius)
    print(f"pads at {circuit_celsius + PAD_OFFSET} C: {figure:.4f} dB, expected {expected_db(circuit_celsius):.4f} dB")
    assert figure == pytest.approx(expected_db(circuit_celsius), abs=0.02)

    # a source at 317 K, the temp=16.85 fault, would read this much lower
    wrong = 10 * np.log10(1 + (LOSS - 1) * (circuit_celsius + 273.15 + PAD_OFFSET) / 317.0)
    assert expected_db(circuit_celsius) - wrong > 0.3
