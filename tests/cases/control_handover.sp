* control block, range switch handover at a fine time step
.lib cornerMOShv.lib mos_tt
.temp 27
.param supply=3.3
.include ../../spice/control.spice
.include control_load.sp

Vsupply vdd 0 {supply}
Vpd pd_drive 0 0

* One block leaves the high range and one enters it, each from its settled state.
Vfalling falling_drive 0 pwl(0 {supply} 5n {supply} 10n 0)
Rfalling falling_drive falling 1k
Rfalling_pd pd_drive falling_pd 1k
Rfalling_enb pd_drive falling_enb 1k
Rfalling_swap pd_drive falling_swap 1k
Xfalling falling falling_pd vdd 0 falling_ng falling_vcn falling_pg falling_pgh falling_vcp 0 0 0 0 0 0 falling_steer5 falling_dump5 falling_steer4 falling_dump4 falling_steer3 falling_dump3 falling_steer2 falling_dump2 falling_steer1 falling_dump1 falling_steer0 falling_dump0 falling_enb falling_swap falling_pgb falling_pghb falling_vcq falling_vcs falling_vcx falling_outb control
Xfalling_load vdd falling_pg falling_pgh falling_vcp falling_ng falling_vcn falling_pgb falling_pghb falling_vcq falling_vcs falling_vcx falling_outb control_load

Vrising rising_drive 0 pwl(0 0 5n 0 10n {supply})
Rrising rising_drive rising 1k
Rrising_pd pd_drive rising_pd 1k
Rrising_enb pd_drive rising_enb 1k
Rrising_swap pd_drive rising_swap 1k
Xrising rising rising_pd vdd 0 rising_ng rising_vcn rising_pg rising_pgh rising_vcp 0 0 0 0 0 0 rising_steer5 rising_dump5 rising_steer4 rising_dump4 rising_steer3 rising_dump3 rising_steer2 rising_dump2 rising_steer1 rising_dump1 rising_steer0 rising_dump0 rising_enb rising_swap rising_pgb rising_pghb rising_vcq rising_vcs rising_vcx rising_outb control
Xrising_load vdd rising_pg rising_pgh rising_vcp rising_ng rising_vcn rising_pgb rising_pghb rising_vcq rising_vcs rising_vcx rising_outb control_load

.control
set num_threads=1
save v(vdd) v(falling) v(rising)
+ @n.xfalling.xpass.nsg13_hv_pmos[ids] @n.xfalling.xpullup.nsg13_hv_pmos[ids]
+ @n.xrising.xpass.nsg13_hv_pmos[ids] @n.xrising.xpullup.nsg13_hv_pmos[ids]
* The handover takes well under a nanosecond, so a 10 ps step is needed to see any overlap.
tran 10p 30n 0 10p
* channel currents, without the junction and gate currents
let falling_pass = @n.xfalling.xpass.nsg13_hv_pmos[ids]
let falling_pullup = @n.xfalling.xpullup.nsg13_hv_pmos[ids]
let rising_pass = @n.xrising.xpass.nsg13_hv_pmos[ids]
let rising_pullup = @n.xrising.xpullup.nsg13_hv_pmos[ids]
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata control_handover.txt v(vdd) v(falling) v(rising)
+ falling_pass falling_pullup rising_pass rising_pullup
.endc
.end
