* dayexcite, extracted by Magic
* made up for tests/test_wires.py: 10 fF on every port net of a block, 1 fF more on each net between blocks in the top
.subckt dayexcite vdd vss iref out range pd trim5 trim4 trim3 trim2 trim1 trim0 outb enb swap
Cw0 iref vss 4.1e-14
Cw1 vcn vss 3.1e-14
Cw2 pg vss 4.1e-14
Cw3 vcp vss 3.1e-14
Cw4 feed vss 2.1e-14
Cw5 vdd vss 4e-14
Cw6 steer5 vss 2.1e-14
Cw7 dump5 vss 2.1e-14
Cw8 steer4 vss 2.1e-14
Cw9 dump4 vss 2.1e-14
Cw10 steer3 vss 2.1e-14
Cw11 dump3 vss 2.1e-14
Cw12 steer2 vss 2.1e-14
Cw13 dump2 vss 2.1e-14
Cw14 steer1 vss 2.1e-14
Cw15 dump1 vss 2.1e-14
Cw16 steer0 vss 2.1e-14
Cw17 dump0 vss 2.1e-14
Cw18 pgh vss 2.1e-14
Cw19 out vss 1.1e-14
Cw20 range vss 1e-14
Cw21 pd vss 1e-14
Cw22 trim5 vss 1e-14
Cw23 trim4 vss 1e-14
Cw24 trim3 vss 1e-14
Cw25 trim2 vss 1e-14
Cw26 trim1 vss 1e-14
Cw27 trim0 vss 1e-14
Cw28 pgb vss 2.1e-14
Cw29 pghb vss 2.1e-14
Cw30 vcq vss 3.1e-14
Cw31 vcs vss 2.1e-14
Cw32 vcx vss 2.1e-14
Cw33 outb vss 2.1e-14
Cw34 enb vss 1e-14
Cw35 swap vss 1e-14
.ends dayexcite
