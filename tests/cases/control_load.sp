* stand-in bias nets around the control block
.subckt control_load vdd pg pgh vcp ng vcn pgb pghb vcq vcs vcx outb

* output mirror gate with the diode impedance of the low group
Vpg_bias vdd pg_bias 1.1
Rpg pg_bias pg 20k
Cpg pg vdd 3p

* high group mirror gates
Cpgh pgh vdd 9p

* cascode gates
Vvcp_bias vdd vcp_bias 1.6
Rvcp vcp_bias vcp 50k
Cvcp vcp vdd 1p
Vvcn_bias vcn_bias 0 1.2
Rvcn vcn_bias vcn 100k
Cvcn vcn 0 1p

* reference into a diode-connected stand-in for the NMOS mirror
* A transistor rather than a resistor, so that in power-down the pull-down carries only the reference.
Iref vdd ng 10u
Xdiode ng ng 0 0 sg13_hv_nmos w=6u l=2u ng=1
Cng ng 0 1p

* set B's mirror gates
Cpgb pgb vdd 1p
Cpghb pghb vdd 9p

* steering bias diode on its own sink, and the steering cascode gates
Xvcq_diode vcq vcq vdd vdd sg13_hv_pmos w=6u l=3u ng=1
Ivcq vcq 0 10u
Cvcq vcq vdd 0.2p
Cvcs vcs vdd 14p
Cvcx vcx vdd 14p

* Set B's leakage into outb, about 100 nA into a held outb, twice its worst at fast_hot. With
* the shunt off it leaves outb at the window's top.
Voutb_bias vdd outb_bias 0.8
Routb outb_bias outb 25meg

.ends control_load
