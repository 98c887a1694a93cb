* bench fixtures

* reference current source, 100 MOhm parallel to 2 pF, compliance ending 0.3 V below its supply
* The compliance ends softly, as a bench source's does. Its current falls along a quintic smooth
* step from 10 uA at 0.5 V below the supply to zero at 0.3 V below, at every temperature, so value,
* slope and curvature stay continuous for Newton's method and the time step. A sharp diode clamp
* stopped the time step where it never conducted. The 0.2 V knee holds the slope under 94 uA/V
* and still gives the full 10 uA up to 2.5 V at a 3.0 V supply.
.subckt reference supply enable iref vss
.param ceiling=0.3 knee=0.2
.func fraction(x) {x <= 0 ? 0 : (x >= 1 ? 1 : x*x*x*(10 - x*(15 - 6*x)))}
bsource supply iref i = 10u*v(enable)*fraction((v(supply, iref) - ceiling)/knee)
rshunt iref vss 100meg noisy=0
cshunt iref vss 2p
.ends reference

* load switch for sensor faults
.model loadswitch sw vt=0.5 vh=0.1 ron=1 roff=1e13

* function window of both ranges, which every operating-point bench holds its output to
.csparam low_min=19.6e-6 low_max=20.4e-6 high_min=196e-6 high_max=204e-6

* live window of both ranges, outside which the source is dead or running away
.csparam live_low_min=10e-6 live_low_max=30e-6 live_high_min=100e-6 live_high_max=300e-6
