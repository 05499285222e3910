# ----------------------------------------------------------------------------
# test_usage.py   CPU time of a bench and its runs
# ----------------------------------------------------------------------------

import subprocess
import sys

import pytest

from gvs.usage import cpu_seconds

BURN = """
import time
start = time.process_time()
while time.process_time() - start < 0.4:
    pass
print(time.process_time())
"""


def test_cpu_seconds_counts_a_waited_child():
    before = cpu_seconds()
    result = subprocess.run([sys.executable, "-c", BURN], capture_output=True, text=True,
                            check=True)
    child = float(result.stdout)
    spent = cpu_seconds() - before
    assert child >= 0.4
    assert spent == pytest.approx(child, rel=0.25, abs=0.05)


def test_cpu_seconds_never_falls():
    first = cpu_seconds()
    sum(range(200000))
    assert cpu_seconds() >= first > 0.0
