# ----------------------------------------------------------------------------
# reset.py   unknown decoder outputs after reset, in Icarus
# ----------------------------------------------------------------------------

import sys

from gvs import logic
from gvs.usage import cpu_seconds


# The kit's own models of the three instantiated cells are used, because the
# test is about unknowns passing through them.
def runs():
    kit = logic.kit_models()
    return [
        ("reset_rtl_kit_cells", [logic.RESET_TB, logic.RTL, *kit]),
        ("reset_netlist_kit_cells", [logic.RESET_TB, logic.NETLIST, *kit]),
    ]


def main():
    try:
        folder = logic.run_folder("reset", sys.argv[1:])
        print(logic.version())
        logs = []
        for name, sources in runs():
            log = logic.simulate(folder, name, sources)
            logs.append(log)
            print(f"{name}: {logic.count(log, logic.UNKNOWN)} unknown output bits")
            for line in log.splitlines():
                if not line.startswith(logic.UNKNOWN) and "$finish" not in line:
                    print(f"    {line}")
        unknown = logic.unknown_outputs(logs)
    except logic.LogicError as error:
        sys.exit(f"reset: {error}")

    print(f"cpu_s = {cpu_seconds():.1f}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
