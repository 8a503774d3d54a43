kanfilt sleep current
.include $ROOT/cir/kf_core.spice
.include $ROOT/cir/kf_replica.spice
.include $ROOT/cir/kf_top.spice
.include $ROOT/tb/fixture.inc

.control
* asleep from the start with the input quiet, from a transient
alterparam asleep = 1
alterparam enable = 0
alterparam tone = 0
reset
tran 10n 60u 0 50n
meas tran supply avg i(vvdd) from=40u to=60u
meas tran reference avg i(vvref) from=40u to=60u
let sleeping = -(supply + reference) * 1e6
echo "sleep_ua = $&sleeping"
.endc
.end
