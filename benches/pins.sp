dayexcite pins bench
.include $ROOT/benches/wired.spice
.include $ROOT/benches/fixture.spice

* supplies, the reference on its own so it stays out of the supply current
* reference missing from 16 us to 36 us
vdd vdd 0 {vdd}
vsupply_ref supply_ref 0 {vdd}
venable enable 0 pwl(0 1 16u 1 16.005u 0 36u 0 36.005u 1)
xreference supply_ref enable iref 0 reference

* pins through 1 kOhm with 5 ns edges, the low range released at 1 us
vpd pd_drive 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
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

* Set B is off and outb open, as a board wired for one output leaves them, until 156 us. Then enb
* rises with outb's lead closed into 10 kOhm, and outb's lead is broken from 181 us to 201 us.
venb enb_drive 0 pwl(0 0 156u 0 156.005u {vdd})
renb enb_drive enb 1k
vswap swap_drive 0 0
rswap swap_drive swap 1k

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

* 10 kOhm sensor, opened from 61 us to 81 us and shorted from 106 us to 126 us
vsense out sensor 0
vopen open_control 0 pwl(0 1 61u 1 61.005u 0 81u 0 81.005u 1)
sopen sensor load open_control 0 loadswitch
rload load 0 10k
vshort short_control 0 pwl(0 0 106u 0 106.005u 1 126u 1 126.005u 0)
sshort sensor 0 short_control 0 loadswitch

* outb's sensor, 10 kOhm, on its own lead, open until 156 us and broken from 181 us to 201 us
vsenseb outb sensor_b 0
vlead lead_control 0 pwl(0 0 156u 0 156.005u 1 181u 1 181.005u 0 201u 0 201.005u 1)
slead sensor_b load_b lead_control 0 loadswitch
rloadb load_b 0 10k

btemperature temperature 0 v=temper

.save i(vsense) i(vsenseb) i(vdd) v(out) v(temperature) v(vdd)

.control
set num_threads=1

* Each average sits as far from its event as when the function bench carried these faults,
* 10 us to 15 us into a fault and 20 us to 25 us after it ends (25 us to 30 us after the short).
* Each fault begins 15 us after the release or 25 us after the last one ends.
* Trapezoidal integration stopped with the time step too small at fast_cold, just after the
* release, with the reference fixture's soft compliance. Gear integration goes through, as in the
* function bench.
option method=gear
tran 20n 226u
let temperature_c = v(temperature)[0]
echo "temperature_c = $&temperature_c"
let supply_v = v(vdd)[0]
echo "supply_v = $&supply_v"
meas tran iout_missing avg i(vsense) from=26u to=31u
meas tran supply_missing avg i(vdd) from=26u to=31u
meas tran iout_reference_back avg i(vsense) from=56u to=61u
meas tran vout_open avg v(out) from=71u to=76u
meas tran iout_open_back avg i(vsense) from=101u to=106u
meas tran iout_short avg i(vsense) from=116u to=121u
meas tran iout_short_back avg i(vsense) from=151u to=156u
meas tran iout_pair avg i(vsense) from=171u to=176u
meas tran ioutb_pair avg i(vsenseb) from=171u to=176u
meas tran iout_lead_broken avg i(vsense) from=191u to=196u
meas tran ioutb_back avg i(vsenseb) from=221u to=226u

* An average over a window beyond the run's end reads zero without an error.
let stop = time[length(time) - 1]
if stop < 226u
  echo "Error: the transient stopped at $&stop s, before the last average"
end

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

* outb's lead broken with enb high, and its return
* While outb's lead is broken, set B's live units feed the crossed cascodes, and some of their
* current reaches out.
let pair_out_ua = iout_pair*1e6
let pair_outb_ua = ioutb_pair*1e6
let lead_broken_out_na = (iout_lead_broken - iout_pair)*1e9
let lead_back_ua = ioutb_back*1e6
echo "pair_out_ua = $&pair_out_ua"
echo "pair_outb_ua = $&pair_outb_ua"
echo "lead_broken_out_na = $&lead_broken_out_na"
echo "lead_back_ua = $&lead_back_ua"
.endc
.end
