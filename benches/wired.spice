* dayexcite top level with the wire loads between blocks, for the benches
.subckt dayexcite vdd vss iref out range pd trim5 trim4 trim3 trim2 trim1 trim0

* blocks, with both diode joins made here
xnmirror iref iref vcn pg vcp feed vss vdd steer5 dump5 steer4 dump4 steer3 dump3 steer2 dump2 steer1 dump1 steer0 dump0 nmirror
xnbias   vcn feed iref vdd vss nbias
xpcore   vdd pg pg pgh vcp out vss pcore
xcontrol range pd vdd vss iref vcn pg pgh vcp trim5 trim4 trim3 trim2 trim1 trim0 steer5 dump5 steer4 dump4 steer3 dump3 steer2 dump2 steer1 dump1 steer0 dump0 control

* estimated wire loads between blocks
cw_iref iref vss 60f ; pin to the reference stack and the start-up gate
cw_vcn  vcn  vss 80f ; nbias to eight cascode gates in nmirror
cw_pg   pg   vdd 60f ; nmirror sink to the array
cw_vcp  vcp  vdd 60f ; nmirror sink to the array
cw_feed feed vdd 20f ; nmirror sink to the feed diode
cw_out  out  vss 100f ; array to the pin
.ends dayexcite
