#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# supply.py   supply bench figure from its log: phase shift from 0.5 ohm of supply
# ----------------------------------------------------------------------------

from gvs.post import phase

if __name__ == "__main__":
    phase.main(phase.supply_bench, "supply.py")
