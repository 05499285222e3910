# Phase bench voided on the extracted core

The first run of the phase_rms row with gvs_core extracted at tt stopped with "no such device or
model name n.xdut.xrf.xcore.xi0.xm1.nsg13_lv_nmos". The phase bench reads the Vds margin of seven
core devices by name (@n...[vds] and [vdss]), and the extracted netlist renumbers every device, so
ngspice reported 14 errors and the run gave no figure even though all 32 AC points were simulated.

The row on the drawn core uses its own deck (phase_core), which runs the same circuit and states
with the same measurement script and leaves the margin probes out. The margins are still read from
the schematic by the phase bench of the whole circuit, as long as gvs_core has no layout key there.
