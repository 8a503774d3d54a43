kf_core passband gain on the searched rail
* rail 1.000 V + code x 7.14 mV at the code that the search finds, trim as found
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
ac dec 10 1k 100k
let response = db(v(outp) - v(outn))
meas ac gain_db find response at=10k
.endc
.end
