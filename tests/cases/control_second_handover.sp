* control block, handover of set B's gate switches and the steering switches at a fine time step
.lib cornerMOShv.lib mos_tt
.temp 27
.param supply=3.3
.include ../../spice/control.spice
.include control_load.sp

Vsupply vdd 0 {supply}
Vlow low_drive 0 0
Vhigh high_drive 0 {supply}
Vrising rising_drive 0 pwl(0 0 5n 0 10n {supply})
Vfalling falling_drive 0 pwl(0 {supply} 5n {supply} 10n 0)

* Each block moves one pin from its settled state, with range high and pd low. An enb edge
* moves all four pairs, and a swap edge with enb high moves the two steering pairs. The
* latches start as the pins set them, because from zero the operating point fails at fast_cold.
* enb rising with range and swap high
Renb_rising_range high_drive enb_rising_range 1k
Renb_rising_pd low_drive enb_rising_pd 1k
Renb_rising_enb rising_drive enb_rising_enb 1k
Renb_rising_swap high_drive enb_rising_swap 1k
Xenb_rising enb_rising_range enb_rising_pd vdd 0 enb_rising_ng enb_rising_vcn enb_rising_pg enb_rising_pgh enb_rising_vcp 0 0 0 0 0 0 enb_rising_steer5 enb_rising_dump5 enb_rising_steer4 enb_rising_dump4 enb_rising_steer3 enb_rising_dump3 enb_rising_steer2 enb_rising_dump2 enb_rising_steer1 enb_rising_dump1 enb_rising_steer0 enb_rising_dump0 enb_rising_enb enb_rising_swap enb_rising_pgb enb_rising_pghb enb_rising_vcq enb_rising_vcs enb_rising_vcx enb_rising_outb control
Xenb_rising_load vdd enb_rising_pg enb_rising_pgh enb_rising_vcp enb_rising_ng enb_rising_vcn enb_rising_pgb enb_rising_pghb enb_rising_vcq enb_rising_vcs enb_rising_vcx enb_rising_outb control_load
.nodeset v(xenb_rising.pass_gate)=0 v(xenb_rising.pullup_gate)={supply}
+ v(xenb_rising.pgb_pass_gate)={supply} v(xenb_rising.pgb_pullup_gate)=0
+ v(xenb_rising.pghb_pass_gate)={supply} v(xenb_rising.pghb_pullup_gate)=0
+ v(xenb_rising.vcs_pass_gate)=0 v(xenb_rising.vcs_pullup_gate)={supply}
+ v(xenb_rising.vcx_pass_gate)={supply} v(xenb_rising.vcx_pullup_gate)=0

* enb falling with range and swap high
Renb_falling_range high_drive enb_falling_range 1k
Renb_falling_pd low_drive enb_falling_pd 1k
Renb_falling_enb falling_drive enb_falling_enb 1k
Renb_falling_swap high_drive enb_falling_swap 1k
Xenb_falling enb_falling_range enb_falling_pd vdd 0 enb_falling_ng enb_falling_vcn enb_falling_pg enb_falling_pgh enb_falling_vcp 0 0 0 0 0 0 enb_falling_steer5 enb_falling_dump5 enb_falling_steer4 enb_falling_dump4 enb_falling_steer3 enb_falling_dump3 enb_falling_steer2 enb_falling_dump2 enb_falling_steer1 enb_falling_dump1 enb_falling_steer0 enb_falling_dump0 enb_falling_enb enb_falling_swap enb_falling_pgb enb_falling_pghb enb_falling_vcq enb_falling_vcs enb_falling_vcx enb_falling_outb control
Xenb_falling_load vdd enb_falling_pg enb_falling_pgh enb_falling_vcp enb_falling_ng enb_falling_vcn enb_falling_pgb enb_falling_pghb enb_falling_vcq enb_falling_vcs enb_falling_vcx enb_falling_outb control_load
.nodeset v(xenb_falling.pass_gate)=0 v(xenb_falling.pullup_gate)={supply}
+ v(xenb_falling.pgb_pass_gate)=0 v(xenb_falling.pgb_pullup_gate)={supply}
+ v(xenb_falling.pghb_pass_gate)=0 v(xenb_falling.pghb_pullup_gate)={supply}
+ v(xenb_falling.vcs_pass_gate)={supply} v(xenb_falling.vcs_pullup_gate)=0
+ v(xenb_falling.vcx_pass_gate)=0 v(xenb_falling.vcx_pullup_gate)={supply}

* swap rising with enb and range high
Rswap_rising_range high_drive swap_rising_range 1k
Rswap_rising_pd low_drive swap_rising_pd 1k
Rswap_rising_enb high_drive swap_rising_enb 1k
Rswap_rising_swap rising_drive swap_rising_swap 1k
Xswap_rising swap_rising_range swap_rising_pd vdd 0 swap_rising_ng swap_rising_vcn swap_rising_pg swap_rising_pgh swap_rising_vcp 0 0 0 0 0 0 swap_rising_steer5 swap_rising_dump5 swap_rising_steer4 swap_rising_dump4 swap_rising_steer3 swap_rising_dump3 swap_rising_steer2 swap_rising_dump2 swap_rising_steer1 swap_rising_dump1 swap_rising_steer0 swap_rising_dump0 swap_rising_enb swap_rising_swap swap_rising_pgb swap_rising_pghb swap_rising_vcq swap_rising_vcs swap_rising_vcx swap_rising_outb control
Xswap_rising_load vdd swap_rising_pg swap_rising_pgh swap_rising_vcp swap_rising_ng swap_rising_vcn swap_rising_pgb swap_rising_pghb swap_rising_vcq swap_rising_vcs swap_rising_vcx swap_rising_outb control_load
.nodeset v(xswap_rising.pass_gate)=0 v(xswap_rising.pullup_gate)={supply}
+ v(xswap_rising.pgb_pass_gate)=0 v(xswap_rising.pgb_pullup_gate)={supply}
+ v(xswap_rising.pghb_pass_gate)=0 v(xswap_rising.pghb_pullup_gate)={supply}
+ v(xswap_rising.vcs_pass_gate)=0 v(xswap_rising.vcs_pullup_gate)={supply}
+ v(xswap_rising.vcx_pass_gate)={supply} v(xswap_rising.vcx_pullup_gate)=0

* swap falling with enb and range high
Rswap_falling_range high_drive swap_falling_range 1k
Rswap_falling_pd low_drive swap_falling_pd 1k
Rswap_falling_enb high_drive swap_falling_enb 1k
Rswap_falling_swap falling_drive swap_falling_swap 1k
Xswap_falling swap_falling_range swap_falling_pd vdd 0 swap_falling_ng swap_falling_vcn swap_falling_pg swap_falling_pgh swap_falling_vcp 0 0 0 0 0 0 swap_falling_steer5 swap_falling_dump5 swap_falling_steer4 swap_falling_dump4 swap_falling_steer3 swap_falling_dump3 swap_falling_steer2 swap_falling_dump2 swap_falling_steer1 swap_falling_dump1 swap_falling_steer0 swap_falling_dump0 swap_falling_enb swap_falling_swap swap_falling_pgb swap_falling_pghb swap_falling_vcq swap_falling_vcs swap_falling_vcx swap_falling_outb control
Xswap_falling_load vdd swap_falling_pg swap_falling_pgh swap_falling_vcp swap_falling_ng swap_falling_vcn swap_falling_pgb swap_falling_pghb swap_falling_vcq swap_falling_vcs swap_falling_vcx swap_falling_outb control_load
.nodeset v(xswap_falling.pass_gate)=0 v(xswap_falling.pullup_gate)={supply}
+ v(xswap_falling.pgb_pass_gate)=0 v(xswap_falling.pgb_pullup_gate)={supply}
+ v(xswap_falling.pghb_pass_gate)=0 v(xswap_falling.pghb_pullup_gate)={supply}
+ v(xswap_falling.vcs_pass_gate)={supply} v(xswap_falling.vcs_pullup_gate)=0
+ v(xswap_falling.vcx_pass_gate)=0 v(xswap_falling.vcx_pullup_gate)={supply}

.control
set num_threads=1
save v(vdd) v(enb_rising_enb) v(enb_falling_enb) v(swap_rising_swap) v(swap_falling_swap)
+ v(xenb_rising.pgb_pass_gate) v(xenb_rising.pgb_pullup_gate) v(xenb_rising.pghb_pass_gate) v(xenb_rising.pghb_pullup_gate)
+ v(xenb_rising.vcs_pass_gate) v(xenb_rising.vcs_pullup_gate) v(xenb_rising.vcx_pass_gate) v(xenb_rising.vcx_pullup_gate)
+ v(xenb_falling.pgb_pass_gate) v(xenb_falling.pgb_pullup_gate) v(xenb_falling.pghb_pass_gate) v(xenb_falling.pghb_pullup_gate)
+ v(xenb_falling.vcs_pass_gate) v(xenb_falling.vcs_pullup_gate) v(xenb_falling.vcx_pass_gate) v(xenb_falling.vcx_pullup_gate)
+ v(xswap_rising.vcs_pass_gate) v(xswap_rising.vcs_pullup_gate) v(xswap_rising.vcx_pass_gate) v(xswap_rising.vcx_pullup_gate)
+ v(xswap_falling.vcs_pass_gate) v(xswap_falling.vcs_pullup_gate) v(xswap_falling.vcx_pass_gate) v(xswap_falling.vcx_pullup_gate)
+ @n.xenb_rising.xpgb_pass.nsg13_hv_pmos[ids] @n.xenb_rising.xpgb_pullup.nsg13_hv_pmos[ids]
+ @n.xenb_rising.xpghb_pass.nsg13_hv_pmos[ids] @n.xenb_rising.xpghb_pullup.nsg13_hv_pmos[ids]
+ @n.xenb_rising.xvcs_pass.nsg13_hv_pmos[ids] @n.xenb_rising.xvcs_pullup.nsg13_hv_pmos[ids]
+ @n.xenb_rising.xvcx_pass.nsg13_hv_pmos[ids] @n.xenb_rising.xvcx_pullup.nsg13_hv_pmos[ids]
+ @n.xenb_falling.xpgb_pass.nsg13_hv_pmos[ids] @n.xenb_falling.xpgb_pullup.nsg13_hv_pmos[ids]
+ @n.xenb_falling.xpghb_pass.nsg13_hv_pmos[ids] @n.xenb_falling.xpghb_pullup.nsg13_hv_pmos[ids]
+ @n.xenb_falling.xvcs_pass.nsg13_hv_pmos[ids] @n.xenb_falling.xvcs_pullup.nsg13_hv_pmos[ids]
+ @n.xenb_falling.xvcx_pass.nsg13_hv_pmos[ids] @n.xenb_falling.xvcx_pullup.nsg13_hv_pmos[ids]
+ @n.xswap_rising.xvcs_pass.nsg13_hv_pmos[ids] @n.xswap_rising.xvcs_pullup.nsg13_hv_pmos[ids]
+ @n.xswap_rising.xvcx_pass.nsg13_hv_pmos[ids] @n.xswap_rising.xvcx_pullup.nsg13_hv_pmos[ids]
+ @n.xswap_falling.xvcs_pass.nsg13_hv_pmos[ids] @n.xswap_falling.xvcs_pullup.nsg13_hv_pmos[ids]
+ @n.xswap_falling.xvcx_pass.nsg13_hv_pmos[ids] @n.xswap_falling.xvcx_pullup.nsg13_hv_pmos[ids]
* The handover takes well under a nanosecond, so a 10 ps step is needed to see any overlap.
tran 10p 20n 0 10p
* channel currents, without the junction and gate currents
let enb_rising_pgb_pass = @n.xenb_rising.xpgb_pass.nsg13_hv_pmos[ids]
let enb_rising_pgb_pullup = @n.xenb_rising.xpgb_pullup.nsg13_hv_pmos[ids]
let enb_rising_pghb_pass = @n.xenb_rising.xpghb_pass.nsg13_hv_pmos[ids]
let enb_rising_pghb_pullup = @n.xenb_rising.xpghb_pullup.nsg13_hv_pmos[ids]
let enb_rising_vcs_pass = @n.xenb_rising.xvcs_pass.nsg13_hv_pmos[ids]
let enb_rising_vcs_pullup = @n.xenb_rising.xvcs_pullup.nsg13_hv_pmos[ids]
let enb_rising_vcx_pass = @n.xenb_rising.xvcx_pass.nsg13_hv_pmos[ids]
let enb_rising_vcx_pullup = @n.xenb_rising.xvcx_pullup.nsg13_hv_pmos[ids]
let enb_falling_pgb_pass = @n.xenb_falling.xpgb_pass.nsg13_hv_pmos[ids]
let enb_falling_pgb_pullup = @n.xenb_falling.xpgb_pullup.nsg13_hv_pmos[ids]
let enb_falling_pghb_pass = @n.xenb_falling.xpghb_pass.nsg13_hv_pmos[ids]
let enb_falling_pghb_pullup = @n.xenb_falling.xpghb_pullup.nsg13_hv_pmos[ids]
let enb_falling_vcs_pass = @n.xenb_falling.xvcs_pass.nsg13_hv_pmos[ids]
let enb_falling_vcs_pullup = @n.xenb_falling.xvcs_pullup.nsg13_hv_pmos[ids]
let enb_falling_vcx_pass = @n.xenb_falling.xvcx_pass.nsg13_hv_pmos[ids]
let enb_falling_vcx_pullup = @n.xenb_falling.xvcx_pullup.nsg13_hv_pmos[ids]
let swap_rising_vcs_pass = @n.xswap_rising.xvcs_pass.nsg13_hv_pmos[ids]
let swap_rising_vcs_pullup = @n.xswap_rising.xvcs_pullup.nsg13_hv_pmos[ids]
let swap_rising_vcx_pass = @n.xswap_rising.xvcx_pass.nsg13_hv_pmos[ids]
let swap_rising_vcx_pullup = @n.xswap_rising.xvcx_pullup.nsg13_hv_pmos[ids]
let swap_falling_vcs_pass = @n.xswap_falling.xvcs_pass.nsg13_hv_pmos[ids]
let swap_falling_vcs_pullup = @n.xswap_falling.xvcs_pullup.nsg13_hv_pmos[ids]
let swap_falling_vcx_pass = @n.xswap_falling.xvcx_pass.nsg13_hv_pmos[ids]
let swap_falling_vcx_pullup = @n.xswap_falling.xvcx_pullup.nsg13_hv_pmos[ids]
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata control_second_handover.txt v(vdd) v(enb_rising_enb) v(enb_falling_enb) v(swap_rising_swap) v(swap_falling_swap)
+ enb_rising_pgb_pass enb_rising_pgb_pullup enb_rising_pghb_pass enb_rising_pghb_pullup
+ enb_rising_vcs_pass enb_rising_vcs_pullup enb_rising_vcx_pass enb_rising_vcx_pullup
+ enb_falling_pgb_pass enb_falling_pgb_pullup enb_falling_pghb_pass enb_falling_pghb_pullup
+ enb_falling_vcs_pass enb_falling_vcs_pullup enb_falling_vcx_pass enb_falling_vcx_pullup
+ swap_rising_vcs_pass swap_rising_vcs_pullup swap_rising_vcx_pass swap_rising_vcx_pullup
+ swap_falling_vcs_pass swap_falling_vcs_pullup swap_falling_vcx_pass swap_falling_vcx_pullup
+ v(xenb_rising.pgb_pass_gate) v(xenb_rising.pgb_pullup_gate) v(xenb_rising.pghb_pass_gate) v(xenb_rising.pghb_pullup_gate)
+ v(xenb_rising.vcs_pass_gate) v(xenb_rising.vcs_pullup_gate) v(xenb_rising.vcx_pass_gate) v(xenb_rising.vcx_pullup_gate)
+ v(xenb_falling.pgb_pass_gate) v(xenb_falling.pgb_pullup_gate) v(xenb_falling.pghb_pass_gate) v(xenb_falling.pghb_pullup_gate)
+ v(xenb_falling.vcs_pass_gate) v(xenb_falling.vcs_pullup_gate) v(xenb_falling.vcx_pass_gate) v(xenb_falling.vcx_pullup_gate)
+ v(xswap_rising.vcs_pass_gate) v(xswap_rising.vcs_pullup_gate) v(xswap_rising.vcx_pass_gate) v(xswap_rising.vcx_pullup_gate)
+ v(xswap_falling.vcs_pass_gate) v(xswap_falling.vcs_pullup_gate) v(xswap_falling.vcx_pass_gate) v(xswap_falling.vcx_pullup_gate)
.endc
.end
