control range bench
.include $ROOT/spice/nmirror.spice
.include $ROOT/spice/nbias.spice
.include $ROOT/spice/pcore.spice
.include $ROOT/benches/wired.spice
.include $ROOT/benches/fixture.spice

vdd vdd 0 {vdd}
vsupply_ref supply_ref 0 {vdd}
venable enable 0 1
xreference supply_ref enable iref 0 reference

* settled in the low range, then range rising at 0.1 us
vpd pd_drive 0 0
rpd pd_drive pd 1k
vrange range_drive 0 pwl(0 0 0.1u 0 0.105u {vdd})
rrange range_drive range 1k

* trim pins at code 0, the untrimmed source
vtrim trim_drive 0 0
rtrim5 trim_drive trim5 1k
rtrim4 trim_drive trim4 1k
rtrim3 trim_drive trim3 1k
rtrim2 trim_drive trim2 1k
rtrim1 trim_drive trim1 1k
rtrim0 trim_drive trim0 1k

* second output off and left open, as a board wired for one output leaves it
vsecond second_drive 0 0
renb second_drive enb 1k
rswap second_drive swap 1k

xdut vdd 0 iref out range pd trim5 trim4 trim3 trim2 trim1 trim0 outb enb swap dayexcite

* The non-overlap latch starts as the pins set it (pass switch off, pull-up on). From zero the
* operating point can fail through the latch at fs and -40 C and fall back to a transient one.
.nodeset v(xdut.xcontrol.pass_gate)={vdd} v(xdut.xcontrol.pullup_gate)=0
* set B off and its cascodes straight, as enb and swap low leave them
.nodeset v(xdut.xcontrol.pgb_pass_gate)={vdd} v(xdut.xcontrol.pgb_pullup_gate)=0 v(xdut.xcontrol.pghb_pass_gate)={vdd} v(xdut.xcontrol.pghb_pullup_gate)=0
.nodeset v(xdut.xcontrol.vcs_pass_gate)=0 v(xdut.xcontrol.vcs_pullup_gate)={vdd} v(xdut.xcontrol.vcx_pass_gate)={vdd} v(xdut.xcontrol.vcx_pullup_gate)=0
* The live units' inner nets and the steering nets, near where they settle. Without them
* every operating point fell to gmin stepping with every block extracted.
.nodeset v(iref)=0.84 v(xdut.vcn)=1.23 v(xdut.pg)={vdd - 0.9} v(xdut.vcp)={vdd - 1.26} v(xdut.feed)={vdd - 1.26}
.nodeset v(xdut.pgh)={vdd}
.nodeset v(xdut.xpcore.s_d1)={vdd - 0.25} v(xdut.xpcore.s_d2)={vdd - 0.25} v(xdut.xpcore.s_la1)={vdd - 0.25} v(xdut.xpcore.s_la2)={vdd - 0.25}
.nodeset v(xdut.vcq)={vdd - 1.26} v(xdut.vcs)={vdd - 1.26} v(xdut.vcx)={vdd} v(xdut.pgb)={vdd} v(xdut.pghb)={vdd}

* 10 kOhm sensor with 50 pF, the output current sensed at the pin
vsense out load 0
rload load 0 10k
cload load 0 50p

btemperature temperature 0 v=temper

* replicas of the two range switches
* control is extracted, so its devices can't be read by name. Each copy sits at its switch's
* gate and port voltages, and its channel current is the one that the switch carries. We read
* the channel current alone, because the gates swing in a fraction of a nanosecond and their
* capacitive currents reach microamperes.
breplica_pass_gate replica_pass_gate 0 v = v(xdut.xcontrol.pass_gate)
breplica_pullup_gate replica_pullup_gate 0 v = v(xdut.xcontrol.pullup_gate)
breplica_pg replica_pg 0 v = v(xdut.pg)
breplica_pgh replica_pgh 0 v = v(xdut.pgh)
xreplica_pass replica_pgh replica_pass_gate replica_pg vdd sg13_hv_pmos w=20u l=1u ng=4
xreplica_pullup replica_pgh replica_pullup_gate vdd vdd sg13_hv_pmos w=2u l=1u ng=1

.save v(range) v(vdd) v(temperature) i(vsense) v(xdut.pg) v(xdut.pgh)
+ v(xdut.xcontrol.pass_gate) v(xdut.xcontrol.pullup_gate) @n.xreplica_pass.nsg13_hv_pmos[ids] @n.xreplica_pullup.nsg13_hv_pmos[ids]

.control
set num_threads=1
* The 1 mV band is a difference of two nodes near 2.4 V, so we tighten the tolerance to 0.24 mV.
option method=gear nodedamping reltol=1e-4
tran 1n 2u
let temperature_c = v(temperature)[0]
echo "temperature_c = $&temperature_c"
let supply_v = v(vdd)[0]
echo "supply_v = $&supply_v"

* the low range output before the edge, inside the function window
meas tran iout_low find i(vsense) at=0.1u
if (iout_low < low_min) | (iout_low > low_max)
  echo "Error: low range output $&iout_low A lies outside the function window"
end

* pgh within the band of pg for good, from the range pin's half supply crossing
let half = supply_v/2
let band = 1e-3
meas tran range_edge when v(range)=half rise=1
let pgh_error = abs(v(xdut.pgh) - v(xdut.pg))
meas tran pgh_last when pgh_error=band fall=last
meas tran pgh_error_end find pgh_error at=2u
if pgh_error_end > band
  echo "Error: pgh ends $&pgh_error_end V from pg, outside the band"
end
let pgh_join_us = (pgh_last - range_edge)*1e6
echo "pgh_join_us = $&pgh_join_us"

* current that both switches carry at once
let pass_current = abs(@n.xreplica_pass.nsg13_hv_pmos[ids])
let pullup_current = abs(@n.xreplica_pullup.nsg13_hv_pmos[ids])
let both_current = (pass_current + pullup_current - abs(pass_current - pullup_current))/2
meas tran overlap max both_current
let overlap_pa = overlap*1e12
echo "overlap_pa = $&overlap_pa"

* the high range output at the end
meas tran iout_high find i(vsense) at=2u
let iout_high_ua = iout_high*1e6
echo "iout_high_ua = $&iout_high_ua"
.endc
.end
