* noise_devices_divider: writes noise_devices_divider.txt for the noise tests
* ----------------------------------------------------------------------------
* noise_devices_divider.sp   generator of a per-device noise case
* ----------------------------------------------------------------------------

* ngspice expands no environment variable in .lib, so run it from the project
* root, with the kit's OSDI models in .spiceinit, as
*   sed "s#\$PDK_ROOT#$PDK_ROOT#" tests/cases/noise_devices_divider.sp >/tmp/divider.sp
*   ngspice -b /tmp/divider.sp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.temp 27

.subckt load node vss
R2 node vss 100
.ends

Vsource source 0 dc 0 ac 1
Rsource source node 50
XR1     node 0 0 rppd w=10e-6 l=3.585e-6 b=0
Xload   node 0 load

.control
noise v(node) vsource lin 1 2.2g 2.2g 1
setplot noise1
print all > tests/cases/noise_devices_divider.txt
.endc
.end
