kanfilt sleep current
.include $ROOT/cir/kf_core.spice
.include $ROOT/cir/kf_replica.spice
.include $ROOT/cir/kf_top.spice
.include $ROOT/tb/fixture.inc

* kf_tune as routed, written by make flow
.include $ROOT/build/flow/kf_tune.spice

* kf_tune idle, its clock stopped low, start and track low, and its registers set by a reset pulse
vclock clocksource 0 0
vreset resetsource 0 pwl 0 0 100n 0 101n {vdd}
vstart startsource 0 0
vtrack tracksource 0 0
rclock clocksource clk 100
rreset resetsource rst_n 100
rstart startsource start 100
rtrack tracksource track 100
xtune vdd 0 clk rst_n en start track repl_clk code0logic code1logic code2logic code3logic code4logic code5logic
+ trim0logic trim1logic replicalogic busy done err kf_tune

* the receiver's controller on busy, done and err
cbusy busy 0 5f
cdone done 0 5f
cerror err 0 5f

.control
* asleep from the start with the input quiet, from a transient
* with search set, kf_tune drives code, trim and repl_en in place of the fixture's sources
alterparam asleep = 1
alterparam enable = 0
alterparam tone = 0
alterparam search = 1
reset
tran 10n 60u 0 50n
meas tran supply avg i(vvdd) from=40u to=60u
meas tran reference avg i(vvref) from=40u to=60u
let sleeping = -(supply + reference) * 1e6
echo "sleep_ua = $&sleeping"
.endc
.end
