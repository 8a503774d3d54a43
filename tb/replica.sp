kanfilt replica start-up at code 32 and trim 10
.include $ROOT/cir/kf_core.spice
.include $ROOT/cir/kf_replica.spice
.include $ROOT/cir/kf_top.spice
.include $ROOT/tb/fixture.inc

* KLU ran this bench at tt in 311 s against 415 s with the default solver, with the same four figures to five digits
.option klu

.control
* replica enabled at 1 us, periods from the slicer's edges
* steps of 2 ns at most keep the edges' rounding well inside the 0.5 % band
alterparam replica = 1
reset
tran 2n 45u 0 2n
wrdata replica.txt v(repl_clk)
let swing = v(xtop.replicap) - v(xtop.replican)
wrdata replica_swing.txt swing
echo 1e-6 > replica_enable.txt
.endc
.end
