kanfilt active current after the search
.include $ROOT/cir/kf_core.spice
.include $ROOT/cir/kf_replica.spice
.include $ROOT/cir/kf_top.spice
.include $ROOT/tb/fixture.inc
.include $ROOT/tb/search.inc

.control
* awake with the replica off, from a transient
tran 5n 20u 0 10n
meas tran supply avg i(vvdd) from=10u to=20u
meas tran reference avg i(vvref) from=10u to=20u
let active = -(supply + reference) * 1e3
echo "active_ma = $&active"
.endc
.end
