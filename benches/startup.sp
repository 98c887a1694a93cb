dayexcite startup bench
.include $ROOT/benches/wired.spice
.include $ROOT/benches/fixture.spice

* supply ramp, reference removed and applied late, power-down asserted and released
vdd vdd 0 pwl(0 0 10u {vdd})
vsupply_ref supply_ref 0 pwl(0 0 10u {vdd})
venable enable 0 pwl(0 1 55u 1 55.005u 0 75u 0 75.005u 1)
xreference supply_ref enable iref 0 reference

vpd pd_drive 0 pwl(0 0 130u 0 130.005u {vdd} 150u {vdd} 150.005u 0)
rpd pd_drive pd 1k
vrange range_drive 0 0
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
rload out 0 10k
cload out 0 50p

btemperature temperature 0 v=temper

.save v(out) v(temperature) v(vdd)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
option reltol=1e-4 method=gear
* A bound of 100 ns keeps a run under a minute, and reads each start-up time within 0.04 us of
* a bound of 50 ns.
tran 20n 205u 0 100n
let temperature_c = v(temperature)[0]
echo "temperature_c = $&temperature_c"
let supply_v = v(vdd)[length(v(vdd)) - 1]
echo "supply_v = $&supply_v"
let vout = v(out)
wrdata startup.dat vout
* Each segment outlasts the 50 us limit, so a source that never starts reads as failing.
echo "segment power 0 55e-6 0.2" > startup.meta
echo "segment reference 75.005e-6 130e-6 0.2" >> startup.meta
echo "segment release 150.005e-6 205e-6 0.2" >> startup.meta
echo "band 1e-3" >> startup.meta
echo "window 0.02" >> startup.meta
.endc
.end
