* nmirror, extracted by Magic
* made up for tests/test_wires.py: 10 fF on every port net of a block, 1 fF more on each net between blocks in the top
.subckt nmirror iref ng vcn pgd vcp feed vss vdd steer5 dump5 steer4 dump4 steer3 dump3 steer2 dump2 steer1 dump1 steer0 dump0 vcq
Cw0 iref vss 1e-14
Cw1 ng vss 1e-14
Cw2 vcn vss 1e-14
Cw3 pgd vss 1e-14
Cw4 vcp vss 1e-14
Cw5 feed vss 1e-14
Cw6 vdd vss 1e-14
Cw7 steer5 vss 1e-14
Cw8 dump5 vss 1e-14
Cw9 steer4 vss 1e-14
Cw10 dump4 vss 1e-14
Cw11 steer3 vss 1e-14
Cw12 dump3 vss 1e-14
Cw13 steer2 vss 1e-14
Cw14 dump2 vss 1e-14
Cw15 steer1 vss 1e-14
Cw16 dump1 vss 1e-14
Cw17 steer0 vss 1e-14
Cw18 dump0 vss 1e-14
Cw19 inner vss 5e-15
Cw20 vcq vss 1e-14
.ends nmirror
