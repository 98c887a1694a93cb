dayexcite settle bench
.include $ROOT/benches/wired.spice
.include $ROOT/benches/fixture.spice

vdd vdd 0 {vdd}
vsupply_ref supply_ref 0 {vdd}
venable enable 0 1
xreference supply_ref enable iref 0 reference

vpd pd_drive 0 0
rpd pd_drive pd 1k
vrange range_drive 0 pwl(0 0 5u 0 5.005u {vdd} 45u {vdd} 45.005u 0)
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

rload out 0 10k
cload out 0 50p

btemperature temperature 0 v=temper

* replica of nbias's start-up follower
* Extraction renumbers nbias's devices, so we read the follower's channel current from a copy
* driven at its gate and source nets.
breplica_iref replica_iref 0 v = v(iref)
breplica_vcn replica_vcn 0 v = v(xdut.vcn)
xreplica_ns vdd replica_iref replica_vcn 0 sg13_hv_nmos w=1u l=2u ng=1

.save v(out) v(temperature) v(vdd) @n.xreplica_ns.nsg13_hv_nmos[ids]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* The 0.2 mV band of the low range sits at the default tolerance, so we tighten it and bound the step.
* Node damping scales down any Newton step over 10 V in the operating point. Without it the
* operating point at tt ended in ngspice's transient fallback with the fixture's soft compliance.
option reltol=1e-5 abstol=1e-13 method=gear nodedamping
tran 10n 85u 0 20n
let temperature_c = v(temperature)[0]
echo "temperature_c = $&temperature_c"
let supply_v = v(vdd)[0]
echo "supply_v = $&supply_v"
let vout = v(out)
wrdata settle.dat vout
* Each segment outlasts the 20 us limit, so an output that never settles reads as failing.
echo "segment up 5.005e-6 45e-6 2.0" > settle.meta
echo "segment down 45.005e-6 85e-6 0.2" >> settle.meta
echo "band 1e-3" >> settle.meta
echo "window 0.02" >> settle.meta

* the start-up device must stay off through both edges
meas tran startup_peak max @n.xreplica_ns.nsg13_hv_nmos[ids]
let startup_peak_na = startup_peak*1e9
echo "startup_peak_na = $&startup_peak_na"
.endc
.end
