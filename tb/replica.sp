kanfilt replica start-up at code 32 and trim 10
.include $ROOT/cir/kf_core.spice
.include $ROOT/cir/kf_replica.spice
.include $ROOT/cir/kf_top.spice
.include $ROOT/tb/fixture.inc

.control
* replica enabled at 1 us, periods from the slicer's edges
alterparam replica = 1
reset
tran 5n 45u 0 10n
wrdata replica.txt v(repl_clk)
echo 1e-6 > replica_enable.txt
.endc
.end
