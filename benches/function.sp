dayexcite function bench
.include $ROOT/spice/dayexcite.spice
.include $ROOT/benches/fixture.spice

* supplies, the reference on its own so it stays out of the supply current
vdd vdd 0 {vdd}
vsupply_ref supply_ref 0 {vdd}
venable enable 0 pwl(0 1 80u 1 80.005u 0 100u 0 100.005u 1)
xreference supply_ref enable iref 0 reference

* pins through 1 kOhm with 5 ns edges
vpd pd_drive 0 pwl(0 {vdd} 5u {vdd} 5.005u 0 55u 0 55.005u {vdd} 65u {vdd} 65.005u 0)
rpd pd_drive pd 1k
vrange range_drive 0 pwl(0 0 30u 0 30.005u {vdd} 60u {vdd} 60.005u 0)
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

* The non-overlap latch starts as the pins set it (pass switch off, pull-up on). From zero the
* operating point can fail through the latch at fs and -40 C and fall back to a transient one.
.nodeset v(xdut.xcontrol.pass_gate)={vdd} v(xdut.xcontrol.pullup_gate)=0

* 10 kOhm sensor, opened from 130 us to 150 us and shorted from 180 us to 200 us
vsense out sensor 0
vopen open_control 0 pwl(0 1 130u 1 130.005u 0 150u 0 150.005u 1)
sopen sensor load open_control 0 loadswitch
rload load 0 10k
vshort short_control 0 pwl(0 0 180u 0 180.005u 1 200u 1 200.005u 0)
sshort sensor 0 short_control 0 loadswitch

btemperature temperature 0 v=temper

.control
set num_threads=1

* power-down operating point
option abstol=1e-15
op
let iout_off_na = abs(i(vsense))*1e9
echo "temperature_c = $&v(temperature)"
echo "supply_v = $&v(vdd)"
echo "iout_off_na = $&iout_off_na"

* power-down, low, high, power-down, then the pin faults
option abstol=1e-12
tran 20n 230u
meas tran iout_low avg i(vsense) from=25u to=30u
meas tran supply_low avg i(vdd) from=25u to=30u
meas tran iout_high avg i(vsense) from=50u to=55u
meas tran supply_high avg i(vdd) from=50u to=55u
meas tran iout_missing avg i(vsense) from=90u to=95u
meas tran supply_missing avg i(vdd) from=90u to=95u
meas tran iout_reference_back avg i(vsense) from=120u to=125u
meas tran vout_open avg v(out) from=140u to=145u
meas tran iout_open_back avg i(vsense) from=170u to=175u
meas tran iout_short avg i(vsense) from=190u to=195u
meas tran iout_short_back avg i(vsense) from=225u to=230u

let iout_low_ua = iout_low*1e6
let iout_high_ua = iout_high*1e6
let overhead_low_ua = (-supply_low - iout_low)*1e6
let overhead_high_ua = (-supply_high - iout_high)*1e6
echo "iout_low_ua = $&iout_low_ua"
echo "iout_high_ua = $&iout_high_ua"
echo "overhead_low_ua = $&overhead_low_ua"
echo "overhead_high_ua = $&overhead_high_ua"

* pin faults, printed for the record
let missing_iout_ua = iout_missing*1e6
let missing_supply_ua = -supply_missing*1e6
let reference_back_ua = iout_reference_back*1e6
let open_back_ua = iout_open_back*1e6
let short_ua = iout_short*1e6
let short_back_ua = iout_short_back*1e6
echo "missing_iout_ua = $&missing_iout_ua"
echo "missing_supply_ua = $&missing_supply_ua"
echo "reference_back_ua = $&reference_back_ua"
echo "open_vout_v = $&vout_open"
echo "open_back_ua = $&open_back_ua"
echo "short_ua = $&short_ua"
echo "short_back_ua = $&short_back_ua"
.endc
.end
