* control: range select and power-down switches for the bias nets
.subckt control range pd vdd vss ng vcn pg pgh vcp trim5 trim4 trim3 trim2 trim1 trim0
+ steer5 dump5 steer4 dump4 steer3 dump3 steer2 dump2 steer1 dump1 steer0 dump0
+ enb swap pgb pghb vcq vcs vcx outb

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

* second output
* Set B's gates follow pg and pgh while enb is high and the source is on. swap steers only
* while set B is on, so it is ignored while enb is low, and vcs and vcx both go to vdd in
* power-down.
Xenb_n enb_inverted enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1                        ; logic size, light load on the pin
Xenb_p enb_inverted enb vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1                        ; logic size
Xb_off_p1 b_off enb vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1                            ; NAND of enb and enable
Xb_off_p2 b_off enable vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1                         ; logic size
Xb_off_n1 b_off enb b_off_stack vss sg13_hv_nmos w=2u l=0.5u ng=1                    ; series pair, double width
Xb_off_n2 b_off_stack enable vss vss sg13_hv_nmos w=2u l=0.5u ng=1                   ; series pair, double width
Xb_on_n b_on b_off vss vss sg13_hv_nmos w=1u l=0.5u ng=1                             ; logic size
Xb_on_p b_on b_off vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1                             ; logic size
Xb_high_inverted_p1 b_high_inverted b_on vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1       ; NAND of b_on and high
Xb_high_inverted_p2 b_high_inverted high vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1       ; logic size
Xb_high_inverted_n1 b_high_inverted b_on b_high_stack vss sg13_hv_nmos w=2u l=0.5u ng=1 ; series pair, double width
Xb_high_inverted_n2 b_high_stack high vss vss sg13_hv_nmos w=2u l=0.5u ng=1          ; series pair, double width
Xb_high_n b_high b_high_inverted vss vss sg13_hv_nmos w=1u l=0.5u ng=1               ; logic size
Xb_high_p b_high b_high_inverted vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1               ; logic size
Xcross_off_p1 cross_off b_on vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1                   ; NAND of b_on and swap
Xcross_off_p2 cross_off swap vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1                   ; logic size
Xcross_off_n1 cross_off b_on cross_stack vss sg13_hv_nmos w=2u l=0.5u ng=1           ; series pair, double width
Xcross_off_n2 cross_stack swap vss vss sg13_hv_nmos w=2u l=0.5u ng=1                 ; series pair, double width, light load on the pin
Xcross_on_n cross_on cross_off vss vss sg13_hv_nmos w=1u l=0.5u ng=1                 ; logic size
Xcross_on_p cross_on cross_off vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1                 ; logic size
Xstraight_off_p1 straight_off enable vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1           ; NAND of enable and cross_off
Xstraight_off_p2 straight_off cross_off vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1        ; logic size
Xstraight_off_n1 straight_off enable straight_stack vss sg13_hv_nmos w=2u l=0.5u ng=1 ; series pair, double width
Xstraight_off_n2 straight_stack cross_off vss vss sg13_hv_nmos w=2u l=0.5u ng=1      ; series pair, double width
Xstraight_on_n straight_on straight_off vss vss sg13_hv_nmos w=1u l=0.5u ng=1        ; logic size
Xstraight_on_p straight_on straight_off vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1        ; logic size

* non-overlap latches of set B's gates and the steering nets, as the range switch's

* pgb onto pg
Xpgb_pass_gate_p1 pgb_pass_gate b_on vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1           ; logic size
Xpgb_pass_gate_p2 pgb_pass_gate pgb_pullup_delayed vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 ; logic size
Xpgb_pass_gate_n1 pgb_pass_gate b_on pgb_pass_stack vss sg13_hv_nmos w=2u l=0.5u ng=1 ; series pair, double width
Xpgb_pass_gate_n2 pgb_pass_stack pgb_pullup_delayed vss vss sg13_hv_nmos w=2u l=0.5u ng=1 ; series pair, double width
Xpgb_pullup_gate_p1 pgb_pullup_gate b_off vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1      ; logic size
Xpgb_pullup_gate_p2 pgb_pullup_gate pgb_pass_delayed vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 ; logic size
Xpgb_pullup_gate_n1 pgb_pullup_gate b_off pgb_pullup_stack vss sg13_hv_nmos w=2u l=0.5u ng=1 ; series pair, double width
Xpgb_pullup_gate_n2 pgb_pullup_stack pgb_pass_delayed vss vss sg13_hv_nmos w=2u l=0.5u ng=1 ; series pair, double width
Xpgb_pass_sense_n pgb_pass_sensed pgb_pass_gate vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ; logic size
Xpgb_pass_sense_p pgb_pass_sensed pgb_pass_gate vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 ; logic size
Xpgb_pass_delay_n pgb_pass_delayed pgb_pass_sensed vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ; logic size
Xpgb_pass_delay_p pgb_pass_delayed pgb_pass_sensed vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 ; logic size
Xpgb_pullup_sense_n pgb_pullup_sensed pgb_pullup_gate vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ; logic size
Xpgb_pullup_sense_p pgb_pullup_sensed pgb_pullup_gate vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 ; logic size
Xpgb_pullup_delay_n pgb_pullup_delayed pgb_pullup_sensed vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ; logic size
Xpgb_pullup_delay_p pgb_pullup_delayed pgb_pullup_sensed vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 ; logic size

* pghb onto pg in the high range
Xpghb_pass_gate_p1 pghb_pass_gate b_high vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1       ; logic size
Xpghb_pass_gate_p2 pghb_pass_gate pghb_pullup_delayed vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 ; logic size
Xpghb_pass_gate_n1 pghb_pass_gate b_high pghb_pass_stack vss sg13_hv_nmos w=2u l=0.5u ng=1 ; series pair, double width
Xpghb_pass_gate_n2 pghb_pass_stack pghb_pullup_delayed vss vss sg13_hv_nmos w=2u l=0.5u ng=1 ; series pair, double width
Xpghb_pullup_gate_p1 pghb_pullup_gate b_high_inverted vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 ; logic size
Xpghb_pullup_gate_p2 pghb_pullup_gate pghb_pass_delayed vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 ; logic size
Xpghb_pullup_gate_n1 pghb_pullup_gate b_high_inverted pghb_pullup_stack vss sg13_hv_nmos w=2u l=0.5u ng=1 ; series pair, double width
Xpghb_pullup_gate_n2 pghb_pullup_stack pghb_pass_delayed vss vss sg13_hv_nmos w=2u l=0.5u ng=1 ; series pair, double width
Xpghb_pass_sense_n pghb_pass_sensed pghb_pass_gate vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ; logic size
Xpghb_pass_sense_p pghb_pass_sensed pghb_pass_gate vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 ; logic size
Xpghb_pass_delay_n pghb_pass_delayed pghb_pass_sensed vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ; logic size
Xpghb_pass_delay_p pghb_pass_delayed pghb_pass_sensed vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 ; logic size
Xpghb_pullup_sense_n pghb_pullup_sensed pghb_pullup_gate vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ; logic size
Xpghb_pullup_sense_p pghb_pullup_sensed pghb_pullup_gate vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 ; logic size
Xpghb_pullup_delay_n pghb_pullup_delayed pghb_pullup_sensed vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ; logic size
Xpghb_pullup_delay_p pghb_pullup_delayed pghb_pullup_sensed vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 ; logic size

* vcs onto vcq unless crossed
Xvcs_pass_gate_p1 vcs_pass_gate straight_on vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1    ; logic size
Xvcs_pass_gate_p2 vcs_pass_gate vcs_pullup_delayed vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 ; logic size
Xvcs_pass_gate_n1 vcs_pass_gate straight_on vcs_pass_stack vss sg13_hv_nmos w=2u l=0.5u ng=1 ; series pair, double width
Xvcs_pass_gate_n2 vcs_pass_stack vcs_pullup_delayed vss vss sg13_hv_nmos w=2u l=0.5u ng=1 ; series pair, double width
Xvcs_pullup_gate_p1 vcs_pullup_gate straight_off vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 ; logic size
Xvcs_pullup_gate_p2 vcs_pullup_gate vcs_pass_delayed vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 ; logic size
Xvcs_pullup_gate_n1 vcs_pullup_gate straight_off vcs_pullup_stack vss sg13_hv_nmos w=2u l=0.5u ng=1 ; series pair, double width
Xvcs_pullup_gate_n2 vcs_pullup_stack vcs_pass_delayed vss vss sg13_hv_nmos w=2u l=0.5u ng=1 ; series pair, double width
Xvcs_pass_sense_n vcs_pass_sensed vcs_pass_gate vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ; logic size
Xvcs_pass_sense_p vcs_pass_sensed vcs_pass_gate vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 ; logic size
Xvcs_pass_delay_n vcs_pass_delayed vcs_pass_sensed vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ; logic size
Xvcs_pass_delay_p vcs_pass_delayed vcs_pass_sensed vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 ; logic size
Xvcs_pullup_sense_n vcs_pullup_sensed vcs_pullup_gate vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ; logic size
Xvcs_pullup_sense_p vcs_pullup_sensed vcs_pullup_gate vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 ; logic size
Xvcs_pullup_delay_n vcs_pullup_delayed vcs_pullup_sensed vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ; logic size
Xvcs_pullup_delay_p vcs_pullup_delayed vcs_pullup_sensed vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 ; logic size

* vcx onto vcq when crossed
Xvcx_pass_gate_p1 vcx_pass_gate cross_on vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1       ; logic size
Xvcx_pass_gate_p2 vcx_pass_gate vcx_pullup_delayed vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 ; logic size
Xvcx_pass_gate_n1 vcx_pass_gate cross_on vcx_pass_stack vss sg13_hv_nmos w=2u l=0.5u ng=1 ; series pair, double width
Xvcx_pass_gate_n2 vcx_pass_stack vcx_pullup_delayed vss vss sg13_hv_nmos w=2u l=0.5u ng=1 ; series pair, double width
Xvcx_pullup_gate_p1 vcx_pullup_gate cross_off vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1  ; logic size
Xvcx_pullup_gate_p2 vcx_pullup_gate vcx_pass_delayed vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 ; logic size
Xvcx_pullup_gate_n1 vcx_pullup_gate cross_off vcx_pullup_stack vss sg13_hv_nmos w=2u l=0.5u ng=1 ; series pair, double width
Xvcx_pullup_gate_n2 vcx_pullup_stack vcx_pass_delayed vss vss sg13_hv_nmos w=2u l=0.5u ng=1 ; series pair, double width
Xvcx_pass_sense_n vcx_pass_sensed vcx_pass_gate vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ; logic size
Xvcx_pass_sense_p vcx_pass_sensed vcx_pass_gate vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 ; logic size
Xvcx_pass_delay_n vcx_pass_delayed vcx_pass_sensed vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ; logic size
Xvcx_pass_delay_p vcx_pass_delayed vcx_pass_sensed vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 ; logic size
Xvcx_pullup_sense_n vcx_pullup_sensed vcx_pullup_gate vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ; logic size
Xvcx_pullup_sense_p vcx_pullup_sensed vcx_pullup_gate vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 ; logic size
Xvcx_pullup_delay_n vcx_pullup_delayed vcx_pullup_sensed vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ; logic size
Xvcx_pullup_delay_p vcx_pullup_delayed vcx_pullup_sensed vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 ; logic size

* set B's gate switches
Xpgb_pass pgb pgb_pass_gate pg vdd sg13_hv_pmos w=4u l=1u ng=1                       ; 2 units of gate, about 1 pF
Xpgb_pullup pgb pgb_pullup_gate vdd vdd sg13_hv_pmos w=2u l=1u ng=1                  ; the range pull-up's size
Xpghb_pass pghb pghb_pass_gate pg vdd sg13_hv_pmos w=20u l=1u ng=4                   ; 9 pF of H gates, the range pass switch's size
Xpghb_pullup pghb pghb_pullup_gate vdd vdd sg13_hv_pmos w=2u l=1u ng=1               ; the range pull-up's size

* steering switches
* The pull-ups are weak on purpose. At a swap vcs rises as vcx falls, and each cascode's gate
* couples into its pin. The range pull-up's size raised vcs in 130 ns and the low range pin
* current overshot by 14% at tt. At W/L 0.2 the net rises over about half a microsecond and the
* overshoot stays under 2% at every corner. At the vcp pull-up's size their gates rose so slowly
* that each still carried up to 110 nA at fast_hot when its pass switch closed.
Xvcs_pass vcs vcs_pass_gate vcq vdd sg13_hv_pmos w=8u l=1u ng=2                      ; 14 pF of cascode gates, 2.2 kOhm at ss 125 C against the sink's 1.8 us slew
Xvcs_pullup vcs vcs_pullup_gate vdd vdd sg13_hv_pmos w=1u l=5u ng=1                   ; tens of uA, half a microsecond on 14 pF
Xvcx_pass vcx vcx_pass_gate vcq vdd sg13_hv_pmos w=8u l=1u ng=2                      ; as vcs's
Xvcx_pullup vcx vcx_pullup_gate vdd vdd sg13_hv_pmos w=1u l=5u ng=1                   ; as vcs's

* outb shunt
* With enb low an open outb would rise near vdd through set B's off mirror devices, and set B's
* crossed cascodes would pass its leakage into out. The shunt holds outb at vss instead.
Xoutb_shunt outb enb_inverted vss vss sg13_hv_nmos w=1u l=2u ng=1                    ; under 1 mV against 100 nA, 14 pA at fast_hot while off

.ends control
