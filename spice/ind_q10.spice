* ----------------------------------------------------------------------------
* ind_q10.spice   lumped inductor with Q of 10 at 2.2 GHz
* ----------------------------------------------------------------------------

.subckt ind_q10 p m l=1n
L1 p mid {l}
R1 mid m {2*3.141592653589793*2.2e9*l/10}
.ends ind_q10
