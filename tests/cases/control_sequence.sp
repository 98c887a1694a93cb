* control block, power-down and range sequence
.lib cornerMOShv.lib mos_tt
.temp 27
.param supply=3.3
.include ../../spice/control.spice
.include control_load.sp

Vsupply vdd 0 {supply}

* inputs through 1 kOhm with 5 ns edges
Vpd pd_drive 0 pwl(0 {supply} 1u {supply} 1.005u 0)
Rpd pd_drive pd 1k
Vrange range_drive 0 pwl(0 {supply} 0.5u {supply} 0.505u 0 6.5u 0 6.505u {supply} 9u {supply} 9.005u 0)
Rrange range_drive range 1k

* second output off
Vsecond second_drive 0 0
Renb second_drive enb 1k
Rswap second_drive swap 1k

X1 range pd vdd 0 ng vcn pg pgh vcp 0 0 0 0 0 0 steer5 dump5 steer4 dump4 steer3 dump3 steer2 dump2 steer1 dump1 steer0 dump0 enb swap pgb pghb vcq vcs vcx outb control
Xload vdd pg pgh vcp ng vcn pgb pghb vcq vcs vcx outb control_load

.control
set num_threads=1
save v(vdd) v(range) v(pd) v(pg) v(pgh) v(vcp) v(ng) v(vcn)
+ @n.x1.xpass.nsg13_hv_pmos[ide] @n.x1.xpullup.nsg13_hv_pmos[ide]
+ @n.x1.xpg_pullup.nsg13_hv_pmos[ide] @n.x1.xvcp_pullup.nsg13_hv_pmos[ide]
+ @n.x1.xng_pulldown.nsg13_hv_nmos[ide] @n.x1.xvcn_pulldown.nsg13_hv_nmos[ide]
tran 1n 11.5u 0 2n
* drain currents include junction leakage
let pass_drain = @n.x1.xpass.nsg13_hv_pmos[ide]
let pullup_drain = @n.x1.xpullup.nsg13_hv_pmos[ide]
let pg_pullup_drain = @n.x1.xpg_pullup.nsg13_hv_pmos[ide]
let vcp_pullup_drain = @n.x1.xvcp_pullup.nsg13_hv_pmos[ide]
let ng_pulldown_drain = @n.x1.xng_pulldown.nsg13_hv_nmos[ide]
let vcn_pulldown_drain = @n.x1.xvcn_pulldown.nsg13_hv_nmos[ide]
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata control_sequence.txt v(vdd) v(range) v(pd) v(pg) v(pgh) v(vcp) v(ng) v(vcn)
+ pass_drain pullup_drain pg_pullup_drain vcp_pullup_drain ng_pulldown_drain vcn_pulldown_drain
.endc
.end
