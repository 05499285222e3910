# ----------------------------------------------------------------------------
# sideband.py   supply sideband of one phase state and the worst
# ----------------------------------------------------------------------------

from gvs import measure as gm

CARRIER_HZ = 2.2e9
OFFSET_HZ  = 20e6
PERIOD     = 100e-9     # 220 carrier cycles, 2 ripple cycles, 1 strobe period

SIDES = {"lower": -1, "upper": 1}


def state_sideband(path, t_start, node="v(rf_out)"):
    """Worse sideband at 2.2 GHz -/+ 20 MHz in dBc over one period, and its side.

    path is a wrdata file holding time and node. Returns (dbc, side) with
    side -1 for the lower and +1 for the upper sideband.
    """
    data = gm.read_wrdata(path, ["time", node])
    dbc, side = gm.sideband_dbc(data["time"], data[node], CARRIER_HZ, OFFSET_HZ,
                                t_start, PERIOD)
    return dbc, SIDES[side]


def window_change(path, t_start, node="v(rf_out)"):
    """Sideband in dBc of two successive periods from t_start, and their difference.

    Returns (first, second, change) with change = second - first in dB, so a
    sideband still rising after the first window reads positive.
    """
    first, _ = state_sideband(path, t_start, node)
    second, _ = state_sideband(path, t_start + PERIOD, node)
    return first, second, second - first


def worst_state(values):
    """Highest sideband in dBc over the states and its state index."""
    return gm.worst(values, "max")
