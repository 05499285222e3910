* pins_network: writes pins_network_sp.txt for the pins tests
* ----------------------------------------------------------------------------
* pins_network.sp   generator of a six-port S-matrix case
* ----------------------------------------------------------------------------

* Run from the project root as
*   ngspice -b tests/cases/pins_network.sp
* The ports follow the pins bench: rf_in, rf_out, then four pins with
* z0 = 0.1 ohm, of which 3 and 6 float between a pin and the board node.
* The network is unilateral, so a transposed matrix carries no signal.

Vport1 in  0   dc 0 ac 1 portnum 1 z0 50
Vport2 out 0   dc 0 ac 0 portnum 2 z0 50
Vport3 p3  b   dc 0 ac 0 portnum 3 z0 0.1
Vport4 p4  0   dc 0 ac 0 portnum 4 z0 0.1
Vport5 p5  0   dc 0 ac 0 portnum 5 z0 0.1
Vport6 p6  b   dc 0 ac 0 portnum 6 z0 0.1

* input loop through pin 4
Rin    in  p4  100

* loop of pins 3 and 6, driven from the input
G2     p6  p3  in p4 0.05
R36    p3  p6  20
Rboard b   0   0.5

* output loop through pin 5, driven from the loop of pins 3 and 6
G1     out p5  p3 p6 0.05
Rout   out p5  200
C5     p5  0   2p

.control
set num_threads=1
set numdgt=15
set wr_singlescale
set wr_vecnames
sp lin 1 2.2g 2.2g
wrdata tests/cases/pins_network_sp.txt
+ S_1_1 S_1_2 S_1_3 S_1_4 S_1_5 S_1_6 S_2_1 S_2_2 S_2_3 S_2_4 S_2_5 S_2_6
+ S_3_1 S_3_2 S_3_3 S_3_4 S_3_5 S_3_6 S_4_1 S_4_2 S_4_3 S_4_4 S_4_5 S_4_6
+ S_5_1 S_5_2 S_5_3 S_5_4 S_5_5 S_5_6 S_6_1 S_6_2 S_6_3 S_6_4 S_6_5 S_6_6
.endc
.end
