dayexcite array bench
.include $ROOT/spice/pcore.spice

vdd vdd 0 {vdd}

* bench sinks, 100 MOhm parallel to 2 pF like the reference
idiode pg 0 20u
rdiode pg 0 100meg noisy=0
cdiode pg 0 2p
ibias vcp 0 10u
rbias vcp 0 100meg noisy=0
cbias vcp 0 2p
isteer vcq 0 10u
rsteer vcq 0 100meg noisy=0
csteer vcq 0 2p

* low range parks the H gates at vdd, as control does
vhigh_gates pgh vdd 0
* set B off and its cascodes straight, as enb and swap low leave them
vset_b_low pgb vdd 0
vset_b_high pghb vdd 0
vstraight vcs vcq 0
vcrossed vcx vdd 0
xdut vdd pg pg pgh vcp out 0 pgb pghb vcq vcs vcx outb pcore
vout out 0 1.0
voutb outb 0 0

btemperature temperature 0 v=temper

* function window of the low range
.csparam low_min=19.6e-6 low_max=20.4e-6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
option reltol=1e-6 abstol=1e-14

op
echo "temperature_c = $&v(temperature)"
echo "supply_v = $&v(vdd)"
let window_top = v(vdd) - 0.8
set window_top = $&window_top

dc vout 0.1 $window_top 0.005
meas dc iout_reference find i(vout) at=1.0
if (iout_reference < low_min) | (iout_reference > low_max)
  echo "Error: low range output $&iout_reference A at 1.0 V lies outside the function window"
end
let iout = i(vout)
wrdata array_low.dat iout

echo "nominal_low 20e-6" > array.meta
echo "window_low 0.1" >> array.meta
echo "window_top $window_top" >> array.meta
.endc
.end
