* control: range select and power-down switches for the bias nets
.subckt control range pd vdd vss ng vcn pg pgh vcp trim5 trim4 trim3 trim2 trim1 trim0
+ steer5 dump5 steer4 dump4 steer3 dump3 steer2 dump2 steer1 dump1 steer0 dump0

* power-down polarity
Xenable_n enable pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1                            ; logic size, light load on the pin
Xenable_p enable pd vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1                            ; twice the NMOS width for a centred threshold
Xdisable_n disable enable vss vss sg13_hv_nmos w=1u l=0.5u ng=1                      ; logic size
Xdisable_p disable enable vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1                      ; logic size, the pull-down gates add only about 10 fF

* range polarity
Xrange_n range_inverted range vss vss sg13_hv_nmos w=1u l=0.5u ng=1                  ; logic size, light load on the pin
Xrange_p range_inverted range vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1                  ; logic size

* high is range and not pd
Xhigh_p1 high_stack disable vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1                    ; series pair, double width to match the inverters
Xhigh_p2 high range_inverted high_stack vdd sg13_hv_pmos w=4u l=0.5u ng=1            ; series pair, double width
Xhigh_n1 high disable vss vss sg13_hv_nmos w=1u l=0.5u ng=1                          ; logic size
Xhigh_n2 high range_inverted vss vss sg13_hv_nmos w=1u l=0.5u ng=1                   ; logic size
Xlow_n low high vss vss sg13_hv_nmos w=1u l=0.5u ng=1                                ; logic size
Xlow_p low high vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1                                ; logic size

* non-overlap latch
* Each NAND sees the other's output through two inverters. Without them the pass switch starts
* to conduct while the pull-up gate is still rising through the NAND threshold, which leaves
* tens of nA of overlap with 5 ns inputs and a few uA with steep ones.
Xpass_gate_p1 pass_gate high vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1                   ; logic size
Xpass_gate_p2 pass_gate pullup_delayed vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1         ; logic size
Xpass_gate_n1 pass_gate high pass_stack vss sg13_hv_nmos w=2u l=0.5u ng=1            ; series pair, double width
Xpass_gate_n2 pass_stack pullup_delayed vss vss sg13_hv_nmos w=2u l=0.5u ng=1        ; series pair, double width
Xpullup_gate_p1 pullup_gate low vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1                ; logic size
Xpullup_gate_p2 pullup_gate pass_delayed vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1       ; logic size
Xpullup_gate_n1 pullup_gate low pullup_stack vss sg13_hv_nmos w=2u l=0.5u ng=1       ; series pair, double width
Xpullup_gate_n2 pullup_stack pass_delayed vss vss sg13_hv_nmos w=2u l=0.5u ng=1      ; series pair, double width

* feedback delays
Xpass_sense_n pass_sensed pass_gate vss vss sg13_hv_nmos w=1u l=0.5u ng=1            ; logic size, little extra load on the switch gate
Xpass_sense_p pass_sensed pass_gate vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1            ; logic size
Xpass_delay_n pass_delayed pass_sensed vss vss sg13_hv_nmos w=1u l=0.5u ng=1         ; logic size
Xpass_delay_p pass_delayed pass_sensed vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1         ; logic size
Xpullup_sense_n pullup_sensed pullup_gate vss vss sg13_hv_nmos w=1u l=0.5u ng=1      ; logic size, little extra load on the switch gate
Xpullup_sense_p pullup_sensed pullup_gate vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1      ; logic size
Xpullup_delay_n pullup_delayed pullup_sensed vss vss sg13_hv_nmos w=1u l=0.5u ng=1   ; logic size
Xpullup_delay_p pullup_delayed pullup_sensed vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1   ; logic size

* range switches
Xpass pgh pass_gate pg vdd sg13_hv_pmos w=20u l=1u ng=4                              ; 3.4 kOhm at ss 125 C with 1.7 V of drive, 30 ns on 9 pF
Xpullup pgh pullup_gate vdd vdd sg13_hv_pmos w=2u l=1u ng=1                          ; 9 kOhm at ss 125 C, 80 ns on 9 pF

* vcn detector
* The bias loop of nmirror and nbias starts through its own follower and never sees pg, so
* holding pg off until vcn is up cannot keep that loop dead.
Xvcn_sense vcn_low vcn vss vss sg13_hv_nmos w=2u l=1u ng=1                           ; trips at 0.55 V to 0.82 V against the load, 0.39 V or more below vcn when live
Xvcn_load vcn_low vss vdd vdd sg13_hv_pmos w=0.15u l=10u ng=1                        ; about 2 uA, none in power-down with vcn held low

* pg release
* While vcn rises, the starved reference pushes ng to about 1.7 V, and ng comes back within
* 0.35 us of vcn passing the detector. pg comes down from the supply 1.7 us to 3.6 us after
* that, so the diode sinks never pull it below its working value.
Xrelease_hold pg_release vcn_low vss vss sg13_hv_nmos w=1u l=0.5u ng=1               ; logic size, pull-up on while vcn is low
Xrelease_off pg_release disable vss vss sg13_hv_nmos w=1u l=0.5u ng=1                ; logic size, pull-up on at once in power-down
Xrelease_charge pg_release vcn_low vdd vdd sg13_hv_pmos w=0.15u l=10u ng=1            ; about 2 uA, only once vcn is up, so the hold draws nothing
Xrelease_cap vss pg_release vss vss sg13_hv_nmos w=40u l=10u ng=4                    ; gate as capacitor for the delay, NMOS so that it stays inverted near the supply

* power-down switches
Xpg_pullup pg pg_release vdd vdd sg13_hv_pmos w=16u l=1u ng=4                        ; 1.1 kOhm at ss 125 C, pg within 0.1 V of vdd against 20 kOhm
Xvcp_pullup vcp enable vdd vdd sg13_hv_pmos w=8u l=1u ng=2                           ; 2.2 kOhm at ss 125 C, vcp within 0.1 V of vdd against 50 kOhm
Xng_pulldown ng disable vss vss sg13_hv_nmos w=4u l=1u ng=1                          ; 1.4 kOhm at ss 125 C, sinks the 10 uA reference at 15 mV
Xvcn_pulldown vcn disable vss vss sg13_hv_nmos w=2u l=1u ng=1                        ; 2.8 kOhm at ss 125 C, vcn within 0.1 V of vss against 100 kOhm

* trim bits, each into a dump gate and its complement, the steer gate
Xdump5_n dump5 trim5 vss vss sg13_hv_nmos w=1u l=0.5u ng=1                           ; logic size, light load on the pin
Xdump5_p dump5 trim5 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1                           ; logic size, the switch gates are static
Xsteer5_n steer5 dump5 vss vss sg13_hv_nmos w=1u l=0.5u ng=1                         ; logic size
Xsteer5_p steer5 dump5 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1                         ; logic size
Xdump4_n dump4 trim4 vss vss sg13_hv_nmos w=1u l=0.5u ng=1                           ; logic size
Xdump4_p dump4 trim4 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1                           ; logic size
Xsteer4_n steer4 dump4 vss vss sg13_hv_nmos w=1u l=0.5u ng=1                         ; logic size
Xsteer4_p steer4 dump4 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1                         ; logic size
Xdump3_n dump3 trim3 vss vss sg13_hv_nmos w=1u l=0.5u ng=1                           ; logic size
Xdump3_p dump3 trim3 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1                           ; logic size
Xsteer3_n steer3 dump3 vss vss sg13_hv_nmos w=1u l=0.5u ng=1                         ; logic size
Xsteer3_p steer3 dump3 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1                         ; logic size
Xdump2_n dump2 trim2 vss vss sg13_hv_nmos w=1u l=0.5u ng=1                           ; logic size
Xdump2_p dump2 trim2 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1                           ; logic size
Xsteer2_n steer2 dump2 vss vss sg13_hv_nmos w=1u l=0.5u ng=1                         ; logic size
Xsteer2_p steer2 dump2 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1                         ; logic size
Xdump1_n dump1 trim1 vss vss sg13_hv_nmos w=1u l=0.5u ng=1                           ; logic size
Xdump1_p dump1 trim1 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1                           ; logic size
Xsteer1_n steer1 dump1 vss vss sg13_hv_nmos w=1u l=0.5u ng=1                         ; logic size
Xsteer1_p steer1 dump1 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1                         ; logic size
Xdump0_n dump0 trim0 vss vss sg13_hv_nmos w=1u l=0.5u ng=1                           ; logic size
Xdump0_p dump0 trim0 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1                           ; logic size
Xsteer0_n steer0 dump0 vss vss sg13_hv_nmos w=1u l=0.5u ng=1                         ; logic size
Xsteer0_p steer0 dump0 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1                         ; logic size

.ends control
