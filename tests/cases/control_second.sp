* control block, every state of enb, swap, range and pd
.lib cornerMOShv.lib mos_tt
.temp 27
.param supply=3.3
.include ../../spice/control.spice
.include control_load.sp

Vsupply vdd 0 {supply}

* inputs through 1 kOhm with 5 ns edges, counting through 16 states with swap as the lowest bit
* and pd as the highest. Each state lasts 5 us, because a steering net joined to vcq from vdd
* comes down at the sink's 10 uA in 1.8 us, and vcq then settles slowest at slow_hot.
Vswap swap_drive 0 pulse(0 {supply} 5u 5n 5n 4.995u 10u)
Rswap swap_drive swap 1k
Venb enb_drive 0 pulse(0 {supply} 10u 5n 5n 9.995u 20u)
Renb enb_drive enb 1k
Vrange range_drive 0 pulse(0 {supply} 20u 5n 5n 19.995u 40u)
Rrange range_drive range 1k
Vpd pd_drive 0 pwl(0 0 40u 0 40.005u {supply})
Rpd pd_drive pd 1k

X1 range pd vdd 0 ng vcn pg pgh vcp 0 0 0 0 0 0 steer5 dump5 steer4 dump4 steer3 dump3 steer2 dump2 steer1 dump1 steer0 dump0 enb swap pgb pghb vcq vcs vcx outb control
Xload vdd pg pgh vcp ng vcn pgb pghb vcq vcs vcx outb control_load

* The latches start as the pins set them, because from zero the operating point falls back to
* a transient one at both cold corners.
.nodeset v(x1.pass_gate)={supply} v(x1.pullup_gate)=0
+ v(x1.pgb_pass_gate)={supply} v(x1.pgb_pullup_gate)=0
+ v(x1.pghb_pass_gate)={supply} v(x1.pghb_pullup_gate)=0
+ v(x1.vcs_pass_gate)=0 v(x1.vcs_pullup_gate)={supply}
+ v(x1.vcx_pass_gate)={supply} v(x1.vcx_pullup_gate)=0

.control
set num_threads=1
option method=gear
save v(vdd) v(pd) v(range) v(enb) v(swap) v(pg) v(pgb) v(pghb) v(vcq) v(vcs) v(vcx) v(outb)
+ @n.x1.xoutb_shunt.nsg13_hv_nmos[ide]
tran 1n 80u 0 10n
* drain current with junction leakage
let outb_shunt_drain = @n.x1.xoutb_shunt.nsg13_hv_nmos[ide]
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata control_second.txt v(vdd) v(pd) v(range) v(enb) v(swap) v(pg) v(pgb) v(pghb) v(vcq) v(vcs) v(vcx) v(outb)
+ outb_shunt_drain
.endc
.end
