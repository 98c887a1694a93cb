* The cells of bench match
* nmirror
.subckt nmirror iref ng vcn pgd vcp feed vss
.ends nmirror
* nbias
.subckt nbias vcn feed iref vdd vss
.ends nbias
* pcore
.subckt pcore vdd pgd pg pgh vcp out
.ends pcore
* control
.subckt control range pd vdd vss
.ends control
