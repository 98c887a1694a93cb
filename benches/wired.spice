* dayexcite top level with the wire loads between blocks, for the benches
* Written by python3 -m dayexcite.wires from the extracted netlists of the blocks' and the assembly's sign-off runs. Do not edit.

* wire loads between blocks, the assembly's capacitance on each net less the blocks' own
.subckt wire_loads vdd vss iref vcn pg pgh vcp feed out steer5 dump5 steer4 dump4 steer3 dump3 steer2 dump2 steer1 dump1 steer0 dump0 pgb pghb vcq vcs vcx outb
cw_iref iref vss 54.82f     ; the extracted netlists of the blocks' and the assembly's sign-off runs
cw_vcn vcn vss 35.68f       ; the extracted netlists of the blocks' and the assembly's sign-off runs
cw_pg pg vdd 26.89f         ; the extracted netlists of the blocks' and the assembly's sign-off runs
cw_pgh pgh vdd 35.06f       ; the extracted netlists of the blocks' and the assembly's sign-off runs
cw_vcp vcp vdd 25.63f       ; the extracted netlists of the blocks' and the assembly's sign-off runs
cw_feed feed vdd 37.36f     ; the extracted netlists of the blocks' and the assembly's sign-off runs
cw_out out vss 0.00f        ; the extracted netlists of the blocks' and the assembly's sign-off runs
cw_steer5 steer5 vss 38.73f ; the extracted netlists of the blocks' and the assembly's sign-off runs
cw_dump5 dump5 vss 45.23f   ; the extracted netlists of the blocks' and the assembly's sign-off runs
cw_steer4 steer4 vss 37.86f ; the extracted netlists of the blocks' and the assembly's sign-off runs
cw_dump4 dump4 vss 33.43f   ; the extracted netlists of the blocks' and the assembly's sign-off runs
cw_steer3 steer3 vss 18.37f ; the extracted netlists of the blocks' and the assembly's sign-off runs
cw_dump3 dump3 vss 14.32f   ; the extracted netlists of the blocks' and the assembly's sign-off runs
cw_steer2 steer2 vss 14.18f ; the extracted netlists of the blocks' and the assembly's sign-off runs
cw_dump2 dump2 vss 11.79f   ; the extracted netlists of the blocks' and the assembly's sign-off runs
cw_steer1 steer1 vss 9.63f  ; the extracted netlists of the blocks' and the assembly's sign-off runs
cw_dump1 dump1 vss 10.50f   ; the extracted netlists of the blocks' and the assembly's sign-off runs
cw_steer0 steer0 vss 17.51f ; the extracted netlists of the blocks' and the assembly's sign-off runs
cw_dump0 dump0 vss 18.41f   ; the extracted netlists of the blocks' and the assembly's sign-off runs
cw_pgb pgb vdd 25.45f       ; the extracted netlists of the blocks' and the assembly's sign-off runs
cw_pghb pghb vdd 13.52f     ; the extracted netlists of the blocks' and the assembly's sign-off runs
cw_vcq vcq vdd 30.75f       ; the extracted netlists of the blocks' and the assembly's sign-off runs
cw_vcs vcs vdd 4.43f        ; the extracted netlists of the blocks' and the assembly's sign-off runs
cw_vcx vcx vdd 5.32f        ; the extracted netlists of the blocks' and the assembly's sign-off runs
cw_outb outb vss 10.12f     ; the extracted netlists of the blocks' and the assembly's sign-off runs
.ends wire_loads

.subckt dayexcite vdd vss iref out range pd trim5 trim4 trim3 trim2 trim1 trim0 outb enb swap

* blocks, with both diode joins made here
xnmirror iref iref vcn pg vcp feed vss vdd steer5 dump5 steer4 dump4 steer3 dump3 steer2 dump2 steer1 dump1 steer0 dump0 vcq nmirror
xnbias   vcn feed iref vdd vss nbias
xpcore   vdd pg pg pgh vcp out vss pgb pghb vcq vcs vcx outb pcore
xcontrol range pd vdd vss iref vcn pg pgh vcp trim5 trim4 trim3 trim2 trim1 trim0 steer5 dump5 steer4 dump4 steer3 dump3 steer2 dump2 steer1 dump1 steer0 dump0 enb swap pgb pghb vcq vcs vcx outb control

* wire loads
xwire_loads vdd vss iref vcn pg pgh vcp feed out steer5 dump5 steer4 dump4 steer3 dump3 steer2 dump2 steer1 dump1 steer0 dump0 pgb pghb vcq vcs vcx outb wire_loads
.ends dayexcite
