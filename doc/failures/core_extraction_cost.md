# Run time of the extracted core

Magic extracts every finger of a multi-finger transistor as a device of its own, so gvs_core came out
with 1768 transistors against the schematic's 406, 464 of them dummies with all terminals on vss, and
with 3578 capacitors, over half of them under 0.1 fF. A phase run of the whole circuit on that netlist
took about 6.5 minutes against 80 s on the schematic, which would have added hours of CPU time to CI.

layout/merge_fingers.py writes the netlist that the benches simulate. It merges the fingers that share
their nets and length into one device with the summed width, areas and perimeters, drops the shorted
dummies, and splits each coupling capacitor under 0.5 fF into capacitors to vss at both ends, which
keeps every net's total capacitance. The core then has 402 transistors and 724 capacitors, and the
signoff check of the extraction (pex) accepts the netlist. A phase run takes about 2 minutes.
