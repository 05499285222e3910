# ----------------------------------------------------------------------------
# logic.py   self-checking decoder bench, RTL and netlist in Icarus
# ----------------------------------------------------------------------------

import sys

from gvs import logic
from gvs.usage import cpu_seconds

REPORTED = ("Loads", "Transitions", "Overlap", "FAIL")

# The kit's Verilog model of the delay cell has no delay, so only the runs with
# the stand-in cells see the make-before-break overlap at all. Its length on
# transistors is judged by the walk bench's rows step_tail_min, release_ratio
# and hold_landed at every corner, never here.
OVERLAP_NOTE = ("The overlap is checked only for being there, with the stand-in delay cells. "
                "Its length on transistors is judged by the walk rows step_tail_min, "
                "release_ratio and hold_landed at every corner.")


def runs(folder):
    """Name, sources and plusargs of each run of the decoder testbench."""
    stand_ins = [logic.DECODER_TB, logic.STAND_INS]
    return [
        ("rtl_stand_in_cells", [*stand_ins, logic.RTL], ()),
        ("netlist_stand_in_cells",
         [*stand_ins, logic.NETLIST, *logic.kit_models_without_stand_ins(folder)], ()),
        ("netlist_kit_cells", [logic.DECODER_TB, logic.NETLIST, *logic.kit_models()],
         ("+zero_delay",)),
    ]


def main():
    try:
        folder = logic.run_folder("logic", sys.argv[1:])
        print(logic.version())
        logs = []
        for name, sources, plusargs in runs(folder):
            log = logic.simulate(folder, name, sources, plusargs)
            logs.append(log)
            print(f"{name}: {logic.count(log, logic.FAILURES)} failures, "
                  f"{logic.count(log, logic.VECTORS)} code pairs checked")
            for line in log.splitlines():
                if line.startswith(REPORTED):
                    print(f"    {line}")
        failures, vectors = logic.decoder_figures(logs)
    except logic.LogicError as error:
        sys.exit(f"logic: {error}")

    print(OVERLAP_NOTE)
    print(f"cpu_s = {cpu_seconds():.1f}")
    print(f"failures = {failures}")
    print(f"vectors = {vectors}")


if __name__ == "__main__":
    main()
