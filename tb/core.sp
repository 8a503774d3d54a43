kf_core passband gain and cutoff on the searched rail
* rail as the regulator delivers it at the code that the search finds, trim as found
vvdd vdd 0 {vdd}
vrail rail 0 {rail}
vtrim0 trim0source 0 {vdd*trim0}
vtrim1 trim1source 0 {vdd*trim1}
rtrim0 trim0source trim0 100
rtrim1 trim1source trim1 100

* input around the core's own output common mode through 1 kohm a side
* the source is the driving stage's common-mode loop, outside the block
ecommon common 0 poly(2) outp 0 outn 0 0 0.5 0.5
vinp sourcep common dc 0 ac 0.5
vinn sourcen common dc 0 ac -0.5
rinp sourcep inp 1k
rinn sourcen inn 1k

xcore vdd rail 0 trim0 trim1 inp inn outp outn kf_core

* next stage input
cloadp outp 0 0.2p
cloadn outn 0 0.2p

.control
ac dec 40 1k 10meg
let response = db(v(outp) - v(outn))
meas ac gain_db find response at=10k
let corner = gain_db - 3.0103
meas ac f3db_hz when response = $&corner fall=1
let f3db_mhz = f3db_hz / 1e6
print f3db_mhz
.endc
.end
