dayexcite stability bench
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

* Set B is off and outb open, as a board wired for one output leaves them, unless pair is 1,
* when set B is on and outb sits at 1.0 V.
.param pair=0
venb enb_drive 0 {vdd*pair}
renb enb_drive enb 1k
vswap swap_drive 0 0
rswap swap_drive swap 1k

* top level rebuilt from the leaf cells, each diode join opened by a probe
xnmirror iref ng vcn pgd vcp feed 0 vdd steer5 dump5 steer4 dump4 steer3 dump3 steer2 dump2 steer1 dump1 steer0 dump0 vcq nmirror
xnbias   vcn feed iref vdd 0 nbias
xpcore   vdd pgd pg pgh vcp out 0 pgb pghb vcq vcs vcx outb pcore
xcontrol range pd vdd 0 ng vcn pg pgh vcp trim5 trim4 trim3 trim2 trim1 trim0 steer5 dump5 steer4 dump4 steer3 dump3 steer2 dump2 steer1 dump1 steer0 dump0 enb swap pgb pghb vcq vcs vcx outb control

* The non-overlap latch starts in the state that the pins force in each range (range low: pass
* switch off, pull-up on). From zero the operating point fails through the latch at fs and
* -40 C, and its transient fallback leaves the low range output outside its window.
.param high_range=0
.nodeset v(xcontrol.pass_gate)={vdd*(1 - high_range)} v(xcontrol.pullup_gate)={vdd*high_range}
* set B as enb leaves it, its cascodes straight
.nodeset v(xcontrol.pgb_pass_gate)={vdd*(1 - pair)} v(xcontrol.pgb_pullup_gate)={vdd*pair}
.nodeset v(xcontrol.pghb_pass_gate)={vdd*(1 - pair*high_range)} v(xcontrol.pghb_pullup_gate)={vdd*pair*high_range}
.nodeset v(xcontrol.vcs_pass_gate)=0 v(xcontrol.vcs_pullup_gate)={vdd} v(xcontrol.vcx_pass_gate)={vdd} v(xcontrol.vcx_pullup_gate)=0
* The live units' inner nets and the steering nets, near where they settle. Without them
* every operating point fell to gmin stepping with every block extracted.
.nodeset v(iref)=0.84 v(vcn)=1.23 v(pg)={vdd - 0.9} v(vcp)={vdd - 1.26} v(feed)={vdd - 1.26}
.nodeset v(pgh)={vdd - 0.9*high_range}
.nodeset v(xpcore.s_d1)={vdd - 0.25} v(xpcore.s_d2)={vdd - 0.25} v(xpcore.s_la1)={vdd - 0.25} v(xpcore.s_la2)={vdd - 0.25}
.nodeset v(xpcore.s_lb1)={vdd - 0.65 + 0.4*pair} v(xpcore.s_lb2)={vdd - 0.65 + 0.4*pair}
.nodeset v(vcq)={vdd - 1.26} v(vcs)={vdd - 1.26} v(vcx)={vdd} v(pgb)={vdd - 0.9*pair}

vprobe_n iref ng dc 0 ac 0
iprobe_n 0 iref dc 0 ac 0
vprobe_p pgd pg dc 0 ac 0
iprobe_p 0 pgd dc 0 ac 0

* wire loads of benches/wired.spice, on the driving side of each join
xloads vdd 0 iref vcn pgd pgh vcp feed out steer5 dump5 steer4 dump4 steer3 dump3 steer2 dump2 steer1 dump1 steer0 dump0 pgb pghb vcq vcs vcx outb wire_loads

vout out 0 1.0
voutb outb_bias 0 {pair}
routb outb outb_bias {pair > 0.5 ? 1 : 1e13}

btemperature temperature 0 v=temper

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* low range
op
echo "temperature_c = $&v(temperature)"
echo "supply_v = $&v(vdd)"
let iout = i(vout)
if (iout < low_min) | (iout > low_max)
  echo "Error: low range output $&iout A at 1.0 V lies outside the function window"
end
alter @vprobe_n[acmag] = 1
ac dec 20 10 10g
let vx = v(iref)
let ix = i(vprobe_n)
wrdata stability_n_low_voltage.dat vx ix
alter @vprobe_n[acmag] = 0
alter @iprobe_n[acmag] = 1
ac dec 20 10 10g
let vx = v(iref)
let ix = i(vprobe_n)
wrdata stability_n_low_current.dat vx ix
alter @iprobe_n[acmag] = 0

alter @vprobe_p[acmag] = 1
ac dec 20 10 10g
let vx = v(pgd)
let ix = i(vprobe_p)
wrdata stability_p_low_voltage.dat vx ix
alter @vprobe_p[acmag] = 0
alter @iprobe_p[acmag] = 1
ac dec 20 10 10g
let vx = v(pgd)
let ix = i(vprobe_p)
wrdata stability_p_low_current.dat vx ix
alter @iprobe_p[acmag] = 0

* high range
* We step the range by parameter and reload, so the latch's nodeset follows the range pin. The
* reload drops the options set above, so we set them again.
alterparam high_range=1
reset
option numdgt=8
op
let iout = i(vout)
if (iout < high_min) | (iout > high_max)
  echo "Error: high range output $&iout A at 1.0 V lies outside the function window"
end
alter @vprobe_n[acmag] = 1
ac dec 20 10 10g
let vx = v(iref)
let ix = i(vprobe_n)
wrdata stability_n_high_voltage.dat vx ix
alter @vprobe_n[acmag] = 0
alter @iprobe_n[acmag] = 1
ac dec 20 10 10g
let vx = v(iref)
let ix = i(vprobe_n)
wrdata stability_n_high_current.dat vx ix
alter @iprobe_n[acmag] = 0

alter @vprobe_p[acmag] = 1
ac dec 20 10 10g
let vx = v(pgd)
let ix = i(vprobe_p)
wrdata stability_p_high_voltage.dat vx ix
alter @vprobe_p[acmag] = 0
alter @iprobe_p[acmag] = 1
ac dec 20 10 10g
let vx = v(pgd)
let ix = i(vprobe_p)
wrdata stability_p_high_current.dat vx ix
alter @iprobe_p[acmag] = 0

echo "case n_low stability_n_low_voltage.dat stability_n_low_current.dat" > stability.meta
echo "case p_low stability_p_low_voltage.dat stability_p_low_current.dat" >> stability.meta
echo "case n_high stability_n_high_voltage.dat stability_n_high_current.dat" >> stability.meta
echo "case p_high stability_p_high_voltage.dat stability_p_high_current.dat" >> stability.meta
.endc
.end
