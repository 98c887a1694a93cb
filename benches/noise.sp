dayexcite noise bench
.include $ROOT/benches/wired.spice
.include $ROOT/benches/fixture.spice

vdd vdd 0 {vdd}
vsupply_ref supply_ref 0 dc {vdd} ac 1
venable enable 0 1
xreference supply_ref enable iref 0 reference

vpd pd_drive 0 0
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

* Set B is off and outb open, as a board wired for one output leaves them, unless pair is 1,
* when set B is on and outb sits at 1.0 V, and the noise is outb's.
.param pair=0
venb enb_drive 0 {vdd*pair}
renb enb_drive enb 1k
vswap swap_drive 0 0
rswap swap_drive swap 1k

xdut vdd 0 iref out range pd trim5 trim4 trim3 trim2 trim1 trim0 outb enb swap dayexcite

* The non-overlap latch starts as the pins set it (pass switch off, pull-up on). From zero the
* operating point can fail through the latch at fs and -40 C and fall back to a transient one.
.nodeset v(xdut.xcontrol.pass_gate)={vdd} v(xdut.xcontrol.pullup_gate)=0
* set B as enb leaves it, its cascodes straight
.nodeset v(xdut.xcontrol.pgb_pass_gate)={vdd*(1 - pair)} v(xdut.xcontrol.pgb_pullup_gate)={vdd*pair}
.nodeset v(xdut.xcontrol.pghb_pass_gate)={vdd*(1 - 0)} v(xdut.xcontrol.pghb_pullup_gate)={vdd*0}
.nodeset v(xdut.xcontrol.vcs_pass_gate)=0 v(xdut.xcontrol.vcs_pullup_gate)={vdd} v(xdut.xcontrol.vcx_pass_gate)={vdd} v(xdut.xcontrol.vcx_pullup_gate)=0
* The live units' inner nets and the steering nets, near where they settle. Without them
* every operating point fell to gmin stepping with every block extracted.
.nodeset v(iref)=0.84 v(xdut.vcn)=1.23 v(xdut.pg)={vdd - 0.9} v(xdut.vcp)={vdd - 1.26} v(xdut.feed)={vdd - 1.26}
.nodeset v(xdut.pgh)={vdd}
.nodeset v(xdut.xpcore.s_d1)={vdd - 0.25} v(xdut.xpcore.s_d2)={vdd - 0.25} v(xdut.xpcore.s_la1)={vdd - 0.25} v(xdut.xpcore.s_la2)={vdd - 0.25}
.nodeset v(xdut.xpcore.s_lb1)={vdd - 0.65 + 0.4*pair} v(xdut.xpcore.s_lb2)={vdd - 0.65 + 0.4*pair}
.nodeset v(xdut.vcq)={vdd - 1.26} v(xdut.vcs)={vdd - 1.26} v(xdut.vcx)={vdd} v(xdut.pgb)={vdd - 0.9*pair}

vout out 0 1.0
voutb outb_bias 0 {pair}
routb outb outb_bias {pair > 0.5 ? 1 : 1e13}

* the sense voltage follows out's current, or outb's when pair is 1
hsense_a sense_a 0 vout 1
hsense_b sense_b 0 voutb 1
esense_a sense sense_mid sense_a 0 {1 - pair}
esense_b sense_mid 0 sense_b 0 {pair}

btemperature temperature 0 v=temper

.control
set num_threads=1
op
echo "temperature_c = $&v(temperature)"
echo "supply_v = $&v(vdd)"
let iout = i(vout)
if (iout < low_min) | (iout > low_max)
  echo "Error: low range output $&iout A at 1.0 V lies outside the function window"
end

* output current noise as the noiseless sense voltage, 1 V per A
* The input source needs an AC value, or ngspice aborts the noise run with an iteration error.
noise v(sense) vsupply_ref lin 1 1e3 1e3
setplot noise1
let in_1k_pa = onoise_spectrum*1e12
echo "in_1k_pa = $&in_1k_pa"
.endc
.end
