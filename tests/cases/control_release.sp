* control block, power-down released while the bias loop is still dead
.lib cornerMOShv.lib mos_tt
.temp 27
.param supply=3.3
.include ../../spice/control.spice
.include control_load.sp

Vsupply vdd 0 {supply}

* inputs through 1 kOhm with 5 ns edges
Vpd pd_drive 0 pwl(0 {supply} 1u {supply} 1.005u 0)
Rpd pd_drive pd 1k
Vrange range_drive 0 0
Rrange range_drive range 1k

* second output off
Vsecond second_drive 0 0
Renb second_drive enb 1k
Rswap second_drive swap 1k

X1 range pd vdd 0 ng vcn pg pgh vcp 0 0 0 0 0 0 steer5 dump5 steer4 dump4 steer3 dump3 steer2 dump2 steer1 dump1 steer0 dump0 enb swap pgb pghb vcq vcs vcx outb control
Xload vdd pg pgh vcp ng vcn pgb pghb vcq vcs vcx outb control_load

* The stand-in loop stays dead for 3 us after the release, then vcn rises to its bias.
Vdead dead 0 pwl(0 {supply} 4u {supply} 4.005u 0)
Xdead vcn dead 0 0 sg13_hv_nmos w=2u l=1u ng=1

.control
set num_threads=1
save v(vdd) v(pd) v(vcn) v(pg) @n.x1.xpg_pullup.nsg13_hv_pmos[ide]
tran 1n 10u 0 2n
let pg_pullup_drain = @n.x1.xpg_pullup.nsg13_hv_pmos[ide]
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata control_release.txt v(vdd) v(pd) v(vcn) v(pg) pg_pullup_drain
.endc
.end
