* control, extracted by Magic
* made up for tests/test_wires.py: 10 fF on every port net of a block, 1 fF more on each net between blocks in the top
.subckt control range pd vdd vss ng vcn pg pgh vcp trim5 trim4 trim3 trim2 trim1 trim0 steer5 dump5 steer4 dump4 steer3 dump3 steer2 dump2 steer1 dump1 steer0 dump0 enb swap pgb pghb vcq vcs vcx outb
Cw0 range vss 1e-14
Cw1 pd vss 1e-14
Cw2 vdd vss 1e-14
Cw3 ng vss 1e-14
Cw4 vcn vss 1e-14
Cw5 pg vss 1e-14
Cw6 pgh vss 1e-14
Cw7 vcp vss 1e-14
Cw8 trim5 vss 1e-14
Cw9 trim4 vss 1e-14
Cw10 trim3 vss 1e-14
Cw11 trim2 vss 1e-14
Cw12 trim1 vss 1e-14
Cw13 trim0 vss 1e-14
Cw14 steer5 vss 1e-14
Cw15 dump5 vss 1e-14
Cw16 steer4 vss 1e-14
Cw17 dump4 vss 1e-14
Cw18 steer3 vss 1e-14
Cw19 dump3 vss 1e-14
Cw20 steer2 vss 1e-14
Cw21 dump2 vss 1e-14
Cw22 steer1 vss 1e-14
Cw23 dump1 vss 1e-14
Cw24 steer0 vss 1e-14
Cw25 dump0 vss 1e-14
Cw26 inner vss 5e-15
Cw27 enb vss 1e-14
Cw28 swap vss 1e-14
Cw29 pgb vss 1e-14
Cw30 pghb vss 1e-14
Cw31 vcq vss 1e-14
Cw32 vcs vss 1e-14
Cw33 vcx vss 1e-14
Cw34 outb vss 1e-14
.ends control
