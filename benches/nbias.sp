dayexcite nbias margin bench
.include $ROOT/spice/nmirror.spice
.include $ROOT/spice/pcore.spice
.include $ROOT/spice/control.spice
.include $ROOT/benches/wired.spice
.include $ROOT/benches/fixture.spice

vdd vdd 0 {vdd}
vsupply_ref supply_ref 0 {vdd}
venable enable 0 1
xreference supply_ref enable iref 0 reference

vpd pd_drive 0 0
rpd pd_drive pd 1k
vrange range_drive 0 {vdd*high_range}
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

* The non-overlap latch starts in the state that the pins force in each range, as in the margin
* bench.
.param high_range=0
.nodeset v(xdut.xcontrol.pass_gate)={vdd*(1 - high_range)} v(xdut.xcontrol.pullup_gate)={vdd*high_range}
* set B off and its cascodes straight, as enb and swap low leave them
.nodeset v(xdut.xcontrol.pgb_pass_gate)={vdd} v(xdut.xcontrol.pgb_pullup_gate)=0 v(xdut.xcontrol.pghb_pass_gate)={vdd} v(xdut.xcontrol.pghb_pullup_gate)=0
.nodeset v(xdut.xcontrol.vcs_pass_gate)=0 v(xdut.xcontrol.vcs_pullup_gate)={vdd} v(xdut.xcontrol.vcx_pass_gate)={vdd} v(xdut.xcontrol.vcx_pullup_gate)=0
* The live units' inner nets and the steering nets, near where they settle. Without them
* every operating point fell to gmin stepping with every block extracted.
.nodeset v(iref)=0.84 v(xdut.vcn)=1.23 v(xdut.pg)={vdd - 0.9} v(xdut.vcp)={vdd - 1.26} v(xdut.feed)={vdd - 1.26}
.nodeset v(xdut.pgh)={vdd - 0.9*high_range}
.nodeset v(xdut.xpcore.s_d1)={vdd - 0.25} v(xdut.xpcore.s_d2)={vdd - 0.25} v(xdut.xpcore.s_la1)={vdd - 0.25} v(xdut.xpcore.s_la2)={vdd - 0.25}
.nodeset v(xdut.vcq)={vdd - 1.26} v(xdut.vcs)={vdd - 1.26} v(xdut.vcx)={vdd} v(xdut.pgb)={vdd} v(xdut.pghb)={vdd}

vout out 0 1.0

btemperature temperature 0 v=temper

* replicas of nmirror's stacks, driven at the blocks' nets as in the margin bench, so the bench
* reads the same whether nmirror is a schematic or extracted
breplica_ng replica_ng 0 v = v(iref)
breplica_vcn replica_vcn 0 v = v(xdut.vcn)
breplica_iref replica_iref 0 v = v(iref)
breplica_pg replica_pg 0 v = v(xdut.pg)
breplica_vcp replica_vcp 0 v = v(xdut.vcp)
breplica_feed replica_feed 0 v = v(xdut.feed)
xreplica_mref replica_nref replica_ng 0 0 sg13_hv_nmos w=25u l=8u ng=4
xreplica_cref replica_iref replica_vcn replica_nref 0 sg13_hv_nmos w=12.5u l=4u ng=2
xreplica_md1 replica_nd1 replica_ng 0 0 sg13_hv_nmos w=25u l=8u ng=4
xreplica_cd1 replica_sd1 replica_vcn replica_nd1 0 sg13_hv_nmos w=12.5u l=4u ng=2
xreplica_sd1 replica_pg replica_pg replica_sd1 0 sg13_hv_nmos w=12.5u l=4u ng=2
xreplica_mb replica_nb replica_ng 0 0 sg13_hv_nmos w=25u l=8u ng=4
xreplica_cb replica_vcp replica_vcn replica_nb 0 sg13_hv_nmos w=12.5u l=4u ng=2
xreplica_mf replica_nf replica_ng 0 0 sg13_hv_nmos w=25u l=8u ng=4
xreplica_cf replica_feed replica_vcn replica_nf 0 sg13_hv_nmos w=12.5u l=4u ng=2

.control
set num_threads=1
op
echo "temperature_c = $&v(temperature)"
echo "supply_v = $&v(vdd)"
let iout = i(vout)
echo "low range output $&iout A"
if (iout < low_min) | (iout > low_max)
  echo "Error: low range output $&iout A at 1.0 V lies outside the function window"
end
echo "low range vcn $&v(xdut.vcn) V"
let mirror_min = 1

* NMOS mirror devices of nmirror, drain-source voltage less saturation voltage
foreach device xreplica_mref xreplica_md1 xreplica_mb xreplica_mf
  let margin = @n.{$device}.nsg13_hv_nmos[vds] - @n.{$device}.nsg13_hv_nmos[vdss]
  echo "low range mirror $device $&margin V"
  let mirror_min = min(mirror_min, margin)
end

* high range
* We step the range by parameter and reload, so the latch's nodeset follows the range pin.
alterparam high_range=1
reset
op
let iout = i(vout)
echo "high range output $&iout A"
if (iout < high_min) | (iout > high_max)
  echo "Error: high range output $&iout A at 1.0 V lies outside the function window"
end
echo "high range vcn $&v(xdut.vcn) V"

* back to the first plot, where the running minimum lives
setplot op1
foreach device xreplica_mref xreplica_md1 xreplica_mb xreplica_mf
  let margin = @n.{$device}.nsg13_hv_nmos[vds] - @n.{$device}.nsg13_hv_nmos[vdss]
  echo "high range mirror $device $&margin V"
  let mirror_min = min(mirror_min, margin)
end

let mirror_min_mv = mirror_min*1e3
echo "mirror_min_mv = $&mirror_min_mv"
.endc
.end
