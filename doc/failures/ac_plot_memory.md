# AC bench runs killed for memory

The first CI run with the core extracted lost the drawn core's phase run at ff_cold with exit code -9.
The kernel's out-of-memory killer had stopped an ngspice that held 2.7 GB, and each phase run of the
whole circuit was near 2.3 GB, so eight of them at once filled the machine's 24 GB. The AC benches step
their codes with alter, and every ac, sp or noise analysis leaves a plot of all node vectors behind, so
a deck of 32 analyses kept 32 plots of the whole circuit with its decoder.

Each state's loop in phase, gain, sparam and noise now ends with `destroy all` once its figures are
printed. A phase run at tt then peaks at 191 MB against 2.47 GB and gives the same S21 values.
