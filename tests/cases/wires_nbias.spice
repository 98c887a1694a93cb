* nbias, extracted by Magic
* made up for tests/test_wires.py: 10 fF on every port net of a block, 1 fF more on each net between blocks in the top
.subckt nbias vcn feed iref vdd vss
Cw0 vcn vss 1e-14
Cw1 feed vss 1e-14
Cw2 iref vss 1e-14
Cw3 vdd vss 1e-14
Cw4 inner vss 5e-15
.ends nbias
