* NMOS high-swing cascode mirror
.subckt nmirror iref ng vcn pgd vcp feed vss vdd steer5 dump5 steer4 dump4 steer3 dump3 steer2 dump2
+ steer1 dump1 steer0 dump0 vcq

* reference stack
xmref  nref ng vss vss sg13_hv_nmos w=25u l=8u ng=4 ; not a diode here, ng joins iref at the top level
xcref  iref vcn nref vss sg13_hv_nmos w=12.5u l=4u ng=2 ; same W/L as the unit, so its overdrive tracks it

* two units into the PMOS diode stack
xmd1   nd1 ng vss vss sg13_hv_nmos w=25u l=8u ng=4 ; unit, 200 um2 for 0.35% current sigma at 0.28 V overdrive
xcd1   sd1 vcn nd1 vss sg13_hv_nmos w=12.5u l=4u ng=2 ; cascode, the reference cascode's size so vcn biases all alike
xsd1   pgd pgd sd1 vss sg13_hv_nmos w=12.5u l=4u ng=2 ; shield as a diode, takes 1.15 V of the 2.4 V that impact-ionized the cascode at 3.6 V
xmd2   nd2 ng vss vss sg13_hv_nmos w=25u l=8u ng=4 ; unit, a copy per unit so each mismatches on its own
xcd2   sd2 vcn nd2 vss sg13_hv_nmos w=12.5u l=4u ng=2 ; cascode
xsd2   pgd pgd sd2 vss sg13_hv_nmos w=12.5u l=4u ng=2 ; shield

* one unit into the PMOS cascode bias diode
xmb    nb ng vss vss sg13_hv_nmos w=25u l=8u ng=4 ; unit
xcb    vcp vcn nb vss sg13_hv_nmos w=12.5u l=4u ng=2 ; cascode

* one unit into the steering bias diode
* A branch of its own at unit current, rather than MPB's split in two halves: every sink and
* both PMOS bias diodes stay at the unit's size and current, so vcq tracks vcp, and the steering
* nets' 14 pF slew at 10 uA, about 1.8 us a swap, for 10 uA more supply current.
xmq    nq ng vss vss sg13_hv_nmos w=25u l=8u ng=4 ; unit
xcq    vcq vcn nq vss sg13_hv_nmos w=12.5u l=4u ng=2 ; cascode

* one unit into the nbias feed diode
xmf    nf ng vss vss sg13_hv_nmos w=25u l=8u ng=4 ; unit
xcf    feed vcn nf vss sg13_hv_nmos w=12.5u l=4u ng=2 ; cascode
* trim ladder
* A MOS current divider after Bult and Geelen. Every device is the same 5/8 finger with its gate
* on ng, so the network divides exactly in any region of operation, as long as every leg's top
* finger is saturated. Its switch holds the leg's drain a threshold below its gate at vdd, or near
* iref or pgd, over 0.5 V above what the top finger needs, so a leg needs no cascode of its own.
* Leg cascodes on vcn stalled Newton's method together with the trim logic. A leg is six fingers
* in series (W/L 1/30 of the unit's) and a series element three, so the legs carry 16, 16, 8, 4,
* 2, 1 and 1 steps of 20.8 nA.
* A sink can only add current to pgd. Bits 4 to 0 therefore steer their legs into pgd, and the
* sign bit steers its 16 steps into iref, where they take half the sign's weight off the reference
* unit. Code 0 sends every leg to vdd and leaves the source as it was untrimmed, and the negative
* steps come out 3% smaller than the positive ones, because the reference then takes 1 + 1/30 unit.

* sign leg, into iref
xl5_1 l5a ng vss vss sg13_hv_nmos w=5u l=8u ng=1 ; sign leg, 16 steps, its drain end sets the major transition
xl5_2 l5b ng l5a vss sg13_hv_nmos w=5u l=8u ng=1 ; sign leg, 16 steps, its drain end sets the major transition
xl5_3 l5c ng l5b vss sg13_hv_nmos w=5u l=8u ng=1 ; sign leg, 16 steps, its drain end sets the major transition
xl5_4 l5d ng l5c vss sg13_hv_nmos w=5u l=8u ng=1 ; sign leg, 16 steps, its drain end sets the major transition
xl5_5 l5e ng l5d vss sg13_hv_nmos w=5u l=8u ng=1 ; sign leg, 16 steps, its drain end sets the major transition
xl5_6 ld5 ng l5e vss sg13_hv_nmos w=5u l=8u ng=1 ; sign leg, 16 steps, its drain end sets the major transition
xsteer5 iref steer5 ld5 vss sg13_hv_nmos w=1u l=1u ng=1 ; switch into the reference, passes at most 0.35 uA
xdump5 vdd dump5 ld5 vss sg13_hv_nmos w=1u l=1u ng=1 ; switch to vdd, where an unused leg goes

* ladder head on vss: bit 4 leg and the series element to tap3
xl4_1 l4a ng vss vss sg13_hv_nmos w=5u l=8u ng=1 ; bit 4 leg, 16 steps, the same size as the sign leg
xl4_2 l4b ng l4a vss sg13_hv_nmos w=5u l=8u ng=1 ; bit 4 leg, 16 steps, the same size as the sign leg
xl4_3 l4c ng l4b vss sg13_hv_nmos w=5u l=8u ng=1 ; bit 4 leg, 16 steps, the same size as the sign leg
xl4_4 l4d ng l4c vss sg13_hv_nmos w=5u l=8u ng=1 ; bit 4 leg, 16 steps, the same size as the sign leg
xl4_5 l4e ng l4d vss sg13_hv_nmos w=5u l=8u ng=1 ; bit 4 leg, 16 steps, the same size as the sign leg
xl4_6 ld4 ng l4e vss sg13_hv_nmos w=5u l=8u ng=1 ; bit 4 leg, 16 steps, the same size as the sign leg
xsteer4 pgd steer4 ld4 vss sg13_hv_nmos w=1u l=1u ng=1 ; switch into the diode, passes at most 0.35 uA
xdump4 vdd dump4 ld4 vss sg13_hv_nmos w=1u l=1u ng=1 ; switch to vdd, where an unused leg goes
xs3_1 s3a ng vss vss sg13_hv_nmos w=5u l=8u ng=1 ; series element, W/L twice a leg's
xs3_2 s3b ng s3a vss sg13_hv_nmos w=5u l=8u ng=1 ; series element, W/L twice a leg's
xs3_3 tap3 ng s3b vss sg13_hv_nmos w=5u l=8u ng=1 ; series element, W/L twice a leg's

* tap3: bit 3 leg and the series element to tap2
xl3_1 l3a ng tap3 vss sg13_hv_nmos w=5u l=8u ng=1 ; bit 3 leg, 8 steps
xl3_2 l3b ng l3a vss sg13_hv_nmos w=5u l=8u ng=1 ; bit 3 leg, 8 steps
xl3_3 l3c ng l3b vss sg13_hv_nmos w=5u l=8u ng=1 ; bit 3 leg, 8 steps
xl3_4 l3d ng l3c vss sg13_hv_nmos w=5u l=8u ng=1 ; bit 3 leg, 8 steps
xl3_5 l3e ng l3d vss sg13_hv_nmos w=5u l=8u ng=1 ; bit 3 leg, 8 steps
xl3_6 ld3 ng l3e vss sg13_hv_nmos w=5u l=8u ng=1 ; bit 3 leg, 8 steps
xsteer3 pgd steer3 ld3 vss sg13_hv_nmos w=1u l=1u ng=1 ; switch into the diode, smallest size, passes 0.17 uA
xdump3 vdd dump3 ld3 vss sg13_hv_nmos w=1u l=1u ng=1 ; switch to vdd, where an unused leg goes
xs2_1 s2a ng tap3 vss sg13_hv_nmos w=5u l=8u ng=1 ; series element, W/L twice a leg's
xs2_2 s2b ng s2a vss sg13_hv_nmos w=5u l=8u ng=1 ; series element, W/L twice a leg's
xs2_3 tap2 ng s2b vss sg13_hv_nmos w=5u l=8u ng=1 ; series element, W/L twice a leg's

* tap2: bit 2 leg and the series element to tap1
xl2_1 l2a ng tap2 vss sg13_hv_nmos w=5u l=8u ng=1 ; bit 2 leg, 4 steps
xl2_2 l2b ng l2a vss sg13_hv_nmos w=5u l=8u ng=1 ; bit 2 leg, 4 steps
xl2_3 l2c ng l2b vss sg13_hv_nmos w=5u l=8u ng=1 ; bit 2 leg, 4 steps
xl2_4 l2d ng l2c vss sg13_hv_nmos w=5u l=8u ng=1 ; bit 2 leg, 4 steps
xl2_5 l2e ng l2d vss sg13_hv_nmos w=5u l=8u ng=1 ; bit 2 leg, 4 steps
xl2_6 ld2 ng l2e vss sg13_hv_nmos w=5u l=8u ng=1 ; bit 2 leg, 4 steps
xsteer2 pgd steer2 ld2 vss sg13_hv_nmos w=1u l=1u ng=1 ; switch into the diode, smallest size, passes 0.08 uA
xdump2 vdd dump2 ld2 vss sg13_hv_nmos w=1u l=1u ng=1 ; switch to vdd, where an unused leg goes
xs1_1 s1a ng tap2 vss sg13_hv_nmos w=5u l=8u ng=1 ; series element, W/L twice a leg's
xs1_2 s1b ng s1a vss sg13_hv_nmos w=5u l=8u ng=1 ; series element, W/L twice a leg's
xs1_3 tap1 ng s1b vss sg13_hv_nmos w=5u l=8u ng=1 ; series element, W/L twice a leg's

* tap1: bit 1 leg and the series element to tap0
xl1_1 l1a ng tap1 vss sg13_hv_nmos w=5u l=8u ng=1 ; bit 1 leg, 2 steps
xl1_2 l1b ng l1a vss sg13_hv_nmos w=5u l=8u ng=1 ; bit 1 leg, 2 steps
xl1_3 l1c ng l1b vss sg13_hv_nmos w=5u l=8u ng=1 ; bit 1 leg, 2 steps
xl1_4 l1d ng l1c vss sg13_hv_nmos w=5u l=8u ng=1 ; bit 1 leg, 2 steps
xl1_5 l1e ng l1d vss sg13_hv_nmos w=5u l=8u ng=1 ; bit 1 leg, 2 steps
xl1_6 ld1 ng l1e vss sg13_hv_nmos w=5u l=8u ng=1 ; bit 1 leg, 2 steps
xsteer1 pgd steer1 ld1 vss sg13_hv_nmos w=1u l=1u ng=1 ; switch into the diode, smallest size, passes 0.04 uA
xdump1 vdd dump1 ld1 vss sg13_hv_nmos w=1u l=1u ng=1 ; switch to vdd, where an unused leg goes
xs0_1 s0a ng tap1 vss sg13_hv_nmos w=5u l=8u ng=1 ; series element, W/L twice a leg's
xs0_2 s0b ng s0a vss sg13_hv_nmos w=5u l=8u ng=1 ; series element, W/L twice a leg's
xs0_3 tap0 ng s0b vss sg13_hv_nmos w=5u l=8u ng=1 ; series element, W/L twice a leg's

* tap0: bit 0 leg and the termination, which always goes to vdd
xl0_1 l0a ng tap0 vss sg13_hv_nmos w=5u l=8u ng=1 ; bit 0 leg, 1 step
xl0_2 l0b ng l0a vss sg13_hv_nmos w=5u l=8u ng=1 ; bit 0 leg, 1 step
xl0_3 l0c ng l0b vss sg13_hv_nmos w=5u l=8u ng=1 ; bit 0 leg, 1 step
xl0_4 l0d ng l0c vss sg13_hv_nmos w=5u l=8u ng=1 ; bit 0 leg, 1 step
xl0_5 l0e ng l0d vss sg13_hv_nmos w=5u l=8u ng=1 ; bit 0 leg, 1 step
xl0_6 ld0 ng l0e vss sg13_hv_nmos w=5u l=8u ng=1 ; bit 0 leg, 1 step
xsteer0 pgd steer0 ld0 vss sg13_hv_nmos w=1u l=1u ng=1 ; switch into the diode, smallest size, passes 0.02 uA
xdump0 vdd dump0 ld0 vss sg13_hv_nmos w=1u l=1u ng=1 ; switch to vdd, where an unused leg goes
xlt_1 lta ng tap0 vss sg13_hv_nmos w=5u l=8u ng=1 ; termination, 1 step
xlt_2 ltb ng lta vss sg13_hv_nmos w=5u l=8u ng=1 ; termination, 1 step
xlt_3 ltc ng ltb vss sg13_hv_nmos w=5u l=8u ng=1 ; termination, 1 step
xlt_4 ltd ng ltc vss sg13_hv_nmos w=5u l=8u ng=1 ; termination, 1 step
xlt_5 lte ng ltd vss sg13_hv_nmos w=5u l=8u ng=1 ; termination, 1 step
xlt_6 vdd ng lte vss sg13_hv_nmos w=5u l=8u ng=1 ; termination, 1 step, drain on vdd like a dumped leg
.ends nmirror
