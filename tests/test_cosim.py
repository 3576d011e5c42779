import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "cosim_count.sp"
LIBRARY = ROOT / "build" / "cosim" / "rt_sequencer_cosim.so"
W = 14520
# valid falls a clock after the 965th rising edge from the release at 5 us, edges at 1.25 us + k * 2.5 us
VALID_FALL_US = 2418.75


def conversion(tmp_path, cmp_level):
    assert LIBRARY.is_file(), f"{LIBRARY} is missing: run make cosim first"
    deck = DECK.read_text().replace("$ROOT", str(ROOT)).replace(".param cmpv=1", f".param cmpv={cmp_level}")
    path = tmp_path / "cosim_count.sp"
    path.write_text(deck)
    output = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=600, cwd=tmp_path).stdout
    figures = dict(re.findall(r"^(count|valid_fall_us) = (\S+)$", output, re.MULTILINE))
    assert set(figures) == {"count", "valid_fall_us"}, output[-2000:]
    return float(figures["count"]), float(figures["valid_fall_us"])


@pytest.mark.parametrize("cmp_level, expected", [(1, W), (0, 0)])
def test_count_and_valid_reach_ngspice(tmp_path, cmp_level, expected):
    # Every count bit and valid cross the d_cosim boundary: a port wider than 32 bits aliases its upper bits.
    count, valid_fall_us = conversion(tmp_path, cmp_level)
    assert count == expected
    assert valid_fall_us == pytest.approx(VALID_FALL_US, abs=0.1)
