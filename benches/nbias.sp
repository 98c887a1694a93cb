dayexcite nbias margin bench
.include $ROOT/spice/nmirror.spice
.include $ROOT/spice/pcore.spice
.include $ROOT/spice/control.spice
.include $ROOT/spice/dayexcite.spice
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

xdut vdd 0 iref out range pd trim5 trim4 trim3 trim2 trim1 trim0 dayexcite

* The non-overlap latch starts in the state that the pins force in each range, as in the margin
* bench.
.param high_range=0
.nodeset v(xdut.xcontrol.pass_gate)={vdd*(1 - high_range)} v(xdut.xcontrol.pullup_gate)={vdd*high_range}

vout out 0 1.0

btemperature temperature 0 v=temper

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

* NMOS mirror devices in nmirror, drain-source voltage less saturation voltage
foreach device xmref xmd1 xmd2 xmb xmf
  let margin = @n.xdut.xnmirror.{$device}.nsg13_hv_nmos[vds] - @n.xdut.xnmirror.{$device}.nsg13_hv_nmos[vdss]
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
foreach device xmref xmd1 xmd2 xmb xmf
  let margin = @n.xdut.xnmirror.{$device}.nsg13_hv_nmos[vds] - @n.xdut.xnmirror.{$device}.nsg13_hv_nmos[vdss]
  echo "high range mirror $device $&margin V"
  let mirror_min = min(mirror_min, margin)
end

let mirror_min_mv = mirror_min*1e3
echo "mirror_min_mv = $&mirror_min_mv"
.endc
.end
