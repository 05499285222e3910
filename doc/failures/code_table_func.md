# Control-line table in the AC benches

The first table of control lines for the AC benches called one .func inside the branches of a ?: in
another .func. ngspice 45 expanded the inner call wrongly, and phase codes 8 to 15 came out with the
lines of the wrong sign. The weight tables for codes 8 to 15 are now written with arithmetic (a sign
factor times the table of codes 0 to 7), and the 16 phase states of the phase bench step by 22.5 deg.
