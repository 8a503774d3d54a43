kanfilt output noise after the search
.include $ROOT/cir/kf_core.spice
.include $ROOT/cir/kf_replica.spice
.include $ROOT/cir/kf_top.spice
.include $ROOT/tb/fixture.inc
.include $ROOT/tb/search.inc

.control
* default solver, since KLU breaks .noise
* the sweep runs past 2 MHz so that the band ends inside it
noise v(outp,outn) vinp dec 20 1k 10meg
setplot previous
wrdata noise.txt onoise_spectrum
.endc
.end
