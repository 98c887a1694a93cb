* pcore, extracted by Magic
* made up for tests/test_wires.py: 10 fF on every port net of a block, 1 fF more on each net between blocks in the top
.subckt pcore vdd pgd pg pgh vcp out vss pgb pghb vcq vcs vcx outb
Cw0 vdd vss 1e-14
Cw1 pgd vss 1e-14
Cw2 pg vss 1e-14
Cw3 pgh vss 1e-14
Cw4 vcp vss 1e-14
Cw5 out vss 1e-14
Cw6 pg pgd 3e-15
Cw7 inner vss 5e-15
Cw8 pgb vss 1e-14
Cw9 pghb vss 1e-14
Cw10 vcq vss 1e-14
Cw11 vcs vss 1e-14
Cw12 vcx vss 1e-14
Cw13 outb vss 1e-14
.ends pcore
