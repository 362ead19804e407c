"""The buffer read bench's measure on known cases"""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tb" / "buffer_read.sp"
KNOWN = Path(__file__).parent / "cases" / "buffer_known.spice"


def known_deck(bow_p, bow_n):
    """The bench's deck with the stand-ins in place of the buffer and the comparator pair."""
    text = DECK.read_text()
    for include in (".include ../ip/taulis_buffer.spice\n", ".include loads.spice\n"):
        assert include in text, f"the deck no longer has {include.strip()}"
    text = text.replace(".include ../ip/taulis_buffer.spice\n",
                        f".param bow_p = {bow_p} bow_n = {bow_n}\n.include {KNOWN}\n")
    text = text.replace(".include loads.spice\n", "")
    return text.replace("{vdd}", "1.8")


@pytest.mark.parametrize("bow_p, bow_n", [(2e-3, 0.5e-3), (0.5e-3, -2.5e-3), (0.0, 1e-3)])
def test_residual_is_the_worse_bow(tmp_path, bow_p, bow_n):
    (tmp_path / "read.sp").write_text(known_deck(bow_p, bow_n))
    result = subprocess.run(["ngspice", "-b", "read.sp"], cwd=tmp_path, capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    # ngspice ends each DC point once its last Newton step is inside the deck's
    # tolerances, which leaves the parabola a few microvolts off, so each figure is
    # held to 5 uV of the bow.
    assert figures["gain_p"] == pytest.approx(1.0, abs=1e-4)
    assert figures["gain_n"] == pytest.approx(1.0, abs=1e-4)
    assert figures["residual_p_mv"] == pytest.approx(abs(bow_p) * 1e3, abs=5e-3)
    assert figures["residual_n_mv"] == pytest.approx(abs(bow_n) * 1e3, abs=5e-3)
    assert figures["residual_mv"] == pytest.approx(max(abs(bow_p), abs(bow_n)) * 1e3, abs=5e-3)
