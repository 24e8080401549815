# ==============================================================================
# test_rx_delay_netlist.py   Committed delay line against its generator
# ==============================================================================

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_committed_netlist_is_the_generated_one(tmp_path):
    written = tmp_path / "rx_delay.spice"
    subprocess.run([sys.executable, str(ROOT / "circuits" / "rx_delay.py"), str(written)], check=True)
    assert written.read_text() == (ROOT / "circuits" / "rx_delay.spice").read_text()
