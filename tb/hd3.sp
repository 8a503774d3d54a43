kanfilt third harmonic after the search
.include $ROOT/cir/kf_core.spice
.include $ROOT/cir/kf_replica.spice
.include $ROOT/cir/kf_top.spice
.include $ROOT/tb/fixture.inc
.include $ROOT/tb/search.inc

.control
* 200 kHz tone, eight whole periods after 10 us of settling
tran 5n 50u 0 5n
let output = v(outp) - v(outn)
wrdata hd3.txt output
.endc
.end
