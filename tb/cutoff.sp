kanfilt cutoff after the search
.include $ROOT/cir/kf_core.spice
.include $ROOT/cir/kf_replica.spice
.include $ROOT/cir/kf_top.spice
.include $ROOT/tb/fixture.inc
.include $ROOT/tb/search.inc

.control
ac dec 40 10k 10meg
let response = v(outp) - v(outn)
wrdata cutoff_ac.txt response

* untrimmed response at code 32 and trim 10
alterparam replica = 0
alterparam trim1 = 1
alterparam trim0 = 0
alterparam code5 = 1
alterparam code4 = 0
alterparam code3 = 0
alterparam code2 = 0
alterparam code1 = 0
alterparam code0 = 0
reset
ac dec 40 10k 10meg
let response = v(outp) - v(outn)
wrdata untrimmed_ac.txt response
.endc
.end
