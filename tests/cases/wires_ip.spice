* dayexcite top level
* made up for tests/test_wires.py, the IP netlist as spice/dayexcite.spice has it
.subckt dayexcite vdd vss iref out range pd trim5 trim4 trim3 trim2 trim1 trim0 outb enb swap

* blocks, with both diode joins made here
xnmirror iref iref vcn pg vcp feed vss vdd steer5 dump5 steer4 dump4 steer3 dump3 steer2 dump2 steer1 dump1 steer0 dump0 vcq nmirror
xnbias   vcn feed iref vdd vss nbias
xpcore   vdd pg pg pgh vcp out vss pgb pghb vcq vcs vcx outb pcore
xcontrol range pd vdd vss iref vcn pg pgh vcp trim5 trim4 trim3 trim2 trim1 trim0 steer5 dump5 steer4 dump4 steer3 dump3 steer2 dump2 steer1 dump1 steer0 dump0 enb swap pgb pghb vcq vcs vcx outb control
.ends dayexcite
