dayexcite compliance bench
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

* The non-overlap latch starts in the state that the pins force in each range (range low: pass
* switch off, pull-up on). From zero the operating point fails through the latch at fs and
* -40 C, and its transient fallback leaves the low range output outside its window.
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
option reltol=1e-6 abstol=1e-14

* supply and sweep top
op
echo "temperature_c = $&v(temperature)"
echo "supply_v = $&v(vdd)"
let top = v(vdd) - 0.2
let window_top = v(vdd) - 0.8
set supply = $&v(vdd)
set top = $&top
set window_top = $&window_top

* The sweep solves its own first point, so the guard reads the sweep itself at 1.0 V.
* Each sweep starts one step below the window. Its first point can end in ngspice's transient
* fallback, which stops before the release delay ends and lands up to 0.05% off.
dc vout 0.095 $top 0.005
meas dc iout_low_reference find i(vout) at=1.0
if (iout_low_reference < low_min) | (iout_low_reference > low_max)
  echo "Error: low range output $&iout_low_reference A at 1.0 V lies outside the function window"
end
let iout = i(vout)
wrdata compliance_low.dat iout

* We step the range by parameter and reload, so the latch's nodeset follows the range pin. The
* reload drops the options set above, so we set them again.
alterparam high_range=1
reset
option numdgt=8
option reltol=1e-6 abstol=1e-14
dc vout 0.095 $top 0.005
meas dc iout_high_reference find i(vout) at=1.0
if (iout_high_reference < high_min) | (iout_high_reference > high_max)
  echo "Error: high range output $&iout_high_reference A at 1.0 V lies outside the function window"
end
let iout = i(vout)
wrdata compliance_high.dat iout

echo "supply $supply" > compliance.meta
echo "nominal_low 20e-6" >> compliance.meta
echo "nominal_high 200e-6" >> compliance.meta
echo "window_low 0.1" >> compliance.meta
echo "window_top $window_top" >> compliance.meta
echo "reference_voltage 1.0" >> compliance.meta
echo "tolerance 1e-3" >> compliance.meta
.endc
.end
