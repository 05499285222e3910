# CI over its hour with the model and decoder benches

The CI run of commit 1907cba, the first with the model, logic, reset and flow benches and three planted
faults in signoff/gvs.toml, passed but took 3630 s against the hour that CI is held to. signoff starts
the benches in the order of the first row that each serves, so the p1db bench, which serves only a
stretch row at the end of the locked limits, started 33 minutes into the run and took 16 to 18 minutes
a corner. The faults run one after another once every bench is done, and the fault aimed at the lowest
S21 reran the sparam bench at four corners (6.5 minutes).

Two changes made the benches cheaper without dropping a state, corner or sample. The p1db ladder ends
at -18.8 dBm instead of -14 dBm, which still brackets the compression point at every corner and shortens
each transient from 30.9 to 22.7 ns. The transient is causal, so the levels up to -18.8 dBm read the
same as before (ip1db_dbm differed by at most 0.001 dB). The circuit fault that moves a model figure is
now caught by the margins bench, about 20 s a corner. The CI run of commit f36b0bd took 2695 s.
