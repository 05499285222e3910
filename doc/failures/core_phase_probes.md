# Phase bench voided on the extracted core

The first run of the phase_rms row with gvs_core extracted at tt stopped with "no such device or
model name n.xdut.xrf.xcore.xi0.xm1.nsg13_lv_nmos". The phase bench then read the Vds margin of seven
core devices by name (@n...[vds] and [vdss]), and the extracted netlist renumbers every device, so
ngspice reported 14 errors and the run gave no figure even though all 32 AC points were simulated.

The margins are now read by the margins bench, which keeps gvs_core as its schematic, and the phase
bench names no device inside the core. The row on the drawn core is judged on gvs_core alone (note on
the drawn core's row).
Benches that probe core nets by name need those nets labelled in the layout, so the 26 unit tail nets
(ti0 to ti12, tq0 to tq12) carry labels in the top cell.
