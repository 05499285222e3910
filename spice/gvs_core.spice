* ----------------------------------------------------------------------------
* gvs_core.spice   vector modulator, unit tail array and VGA
* ----------------------------------------------------------------------------

.subckt gvs_core vip vin vqp vqn t1p t1n vgp vgn t2p t2n nbias
+ i_plus_3 i_plus_2 i_plus_1 i_plus_0 i_minus_3 i_minus_2 i_minus_1 i_minus_0 i_dump_3 i_dump_2
+ i_dump_1 i_dump_0 q_plus_3 q_plus_2 q_plus_1 q_plus_0 q_minus_3 q_minus_2 q_minus_1 q_minus_0
+ q_dump_3 q_dump_2 q_dump_1 q_dump_0
+ g_on_6 g_on_5 g_on_4 g_on_3 g_on_2 g_on_1 g_on_0 g_off_6 g_off_5 g_off_4 g_off_3 g_off_2 g_off_1
+ g_off_0
+ vdd vss

* unit tails
XDAC nbias vss
+ ti0 ti1 ti2 ti3 ti4 ti5 ti6 ti7 ti8 ti9 ti10 ti11 ti12 tq0 tq1 tq2 tq3 tq4 tq5 tq6 tq7 tq8 tq9
+ tq10 tq11 tq12 gvs_dac

* I half, segments of 5, 4, 3 and 1 units
XI0  vip vin i_plus_0 i_minus_0 i_dump_0 ti0  t1p t1n vdd vss gvs_vmslice
XI1  vip vin i_plus_0 i_minus_0 i_dump_0 ti1  t1p t1n vdd vss gvs_vmslice
XI2  vip vin i_plus_0 i_minus_0 i_dump_0 ti2  t1p t1n vdd vss gvs_vmslice
XI3  vip vin i_plus_0 i_minus_0 i_dump_0 ti3  t1p t1n vdd vss gvs_vmslice
XI4  vip vin i_plus_0 i_minus_0 i_dump_0 ti4  t1p t1n vdd vss gvs_vmslice
XI5  vip vin i_plus_1 i_minus_1 i_dump_1 ti5  t1p t1n vdd vss gvs_vmslice
XI6  vip vin i_plus_1 i_minus_1 i_dump_1 ti6  t1p t1n vdd vss gvs_vmslice
XI7  vip vin i_plus_1 i_minus_1 i_dump_1 ti7  t1p t1n vdd vss gvs_vmslice
XI8  vip vin i_plus_1 i_minus_1 i_dump_1 ti8  t1p t1n vdd vss gvs_vmslice
XI9  vip vin i_plus_2 i_minus_2 i_dump_2 ti9  t1p t1n vdd vss gvs_vmslice
XI10 vip vin i_plus_2 i_minus_2 i_dump_2 ti10 t1p t1n vdd vss gvs_vmslice
XI11 vip vin i_plus_2 i_minus_2 i_dump_2 ti11 t1p t1n vdd vss gvs_vmslice
XI12 vip vin i_plus_3 i_minus_3 i_dump_3 ti12 t1p t1n vdd vss gvs_vmslice

* Q half, segments of 5, 4, 3 and 1 units
XQ0  vqp vqn q_plus_0 q_minus_0 q_dump_0 tq0  t1p t1n vdd vss gvs_vmslice
XQ1  vqp vqn q_plus_0 q_minus_0 q_dump_0 tq1  t1p t1n vdd vss gvs_vmslice
XQ2  vqp vqn q_plus_0 q_minus_0 q_dump_0 tq2  t1p t1n vdd vss gvs_vmslice
XQ3  vqp vqn q_plus_0 q_minus_0 q_dump_0 tq3  t1p t1n vdd vss gvs_vmslice
XQ4  vqp vqn q_plus_0 q_minus_0 q_dump_0 tq4  t1p t1n vdd vss gvs_vmslice
XQ5  vqp vqn q_plus_1 q_minus_1 q_dump_1 tq5  t1p t1n vdd vss gvs_vmslice
XQ6  vqp vqn q_plus_1 q_minus_1 q_dump_1 tq6  t1p t1n vdd vss gvs_vmslice
XQ7  vqp vqn q_plus_1 q_minus_1 q_dump_1 tq7  t1p t1n vdd vss gvs_vmslice
XQ8  vqp vqn q_plus_1 q_minus_1 q_dump_1 tq8  t1p t1n vdd vss gvs_vmslice
XQ9  vqp vqn q_plus_2 q_minus_2 q_dump_2 tq9  t1p t1n vdd vss gvs_vmslice
XQ10 vqp vqn q_plus_2 q_minus_2 q_dump_2 tq10 t1p t1n vdd vss gvs_vmslice
XQ11 vqp vqn q_plus_2 q_minus_2 q_dump_2 tq11 t1p t1n vdd vss gvs_vmslice
XQ12 vqp vqn q_plus_3 q_minus_3 q_dump_3 tq12 t1p t1n vdd vss gvs_vmslice

* VGA, 3 units always on, then nested groups of 1, 1, 2, 3, 3, 5 and 6
XV0  vgp vgn vdd    vss     nbias t2p t2n vdd vss gvs_vgaunit
XV1  vgp vgn vdd    vss     nbias t2p t2n vdd vss gvs_vgaunit
XV2  vgp vgn vdd    vss     nbias t2p t2n vdd vss gvs_vgaunit
XV3  vgp vgn g_on_0 g_off_0 nbias t2p t2n vdd vss gvs_vgaunit
XV4  vgp vgn g_on_1 g_off_1 nbias t2p t2n vdd vss gvs_vgaunit
XV5  vgp vgn g_on_2 g_off_2 nbias t2p t2n vdd vss gvs_vgaunit
XV6  vgp vgn g_on_2 g_off_2 nbias t2p t2n vdd vss gvs_vgaunit
XV7  vgp vgn g_on_3 g_off_3 nbias t2p t2n vdd vss gvs_vgaunit
XV8  vgp vgn g_on_3 g_off_3 nbias t2p t2n vdd vss gvs_vgaunit
XV9  vgp vgn g_on_3 g_off_3 nbias t2p t2n vdd vss gvs_vgaunit
XV10 vgp vgn g_on_4 g_off_4 nbias t2p t2n vdd vss gvs_vgaunit
XV11 vgp vgn g_on_4 g_off_4 nbias t2p t2n vdd vss gvs_vgaunit
XV12 vgp vgn g_on_4 g_off_4 nbias t2p t2n vdd vss gvs_vgaunit
XV13 vgp vgn g_on_5 g_off_5 nbias t2p t2n vdd vss gvs_vgaunit
XV14 vgp vgn g_on_5 g_off_5 nbias t2p t2n vdd vss gvs_vgaunit
XV15 vgp vgn g_on_5 g_off_5 nbias t2p t2n vdd vss gvs_vgaunit
XV16 vgp vgn g_on_5 g_off_5 nbias t2p t2n vdd vss gvs_vgaunit
XV17 vgp vgn g_on_5 g_off_5 nbias t2p t2n vdd vss gvs_vgaunit
XV18 vgp vgn g_on_6 g_off_6 nbias t2p t2n vdd vss gvs_vgaunit
XV19 vgp vgn g_on_6 g_off_6 nbias t2p t2n vdd vss gvs_vgaunit
XV20 vgp vgn g_on_6 g_off_6 nbias t2p t2n vdd vss gvs_vgaunit
XV21 vgp vgn g_on_6 g_off_6 nbias t2p t2n vdd vss gvs_vgaunit
XV22 vgp vgn g_on_6 g_off_6 nbias t2p t2n vdd vss gvs_vgaunit
XV23 vgp vgn g_on_6 g_off_6 nbias t2p t2n vdd vss gvs_vgaunit

.ends gvs_core
