kanfilt wake from sleep with the code held
.include $ROOT/cir/kf_core.spice
.include $ROOT/cir/kf_replica.spice
.include $ROOT/cir/kf_top.spice
.include $ROOT/tb/fixture.inc
.include $ROOT/tb/search.inc

.control
* asleep through the operating point, enable at 2 us
alterparam asleep = 1
alterparam wake_at = 2u
reset
tran 5n 32u 0 10n
let output = v(outp) - v(outn)
let input = v(inp) - v(inn)
wrdata wake.txt output input
echo 2e-6 > wake_enable.txt
.endc
.end
