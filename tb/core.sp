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
* one sweep from the passband through the cutoff, since each analysis repeats the operating point,
* which takes about a minute on the extraction with resistance against half a second a frequency
* linear steps of 30 kHz put a straight line between points within 0.03 % of the -3 dB point
ac lin 37 10k 1.09meg
let response = db(v(outp) - v(outn))
let gain_db = response[0]
print gain_db
let corner = gain_db - 3.0103
let last = length(response) - 1
* a cutoff above the sweep leaves f3db_hz unset, and the line that reads it fails the run
if response[last] < corner
  meas ac f3db_hz when response = corner fall=1
end
if response[last] >= corner
  echo "error: the cutoff is above the sweep"
end
let f3db_mhz = f3db_hz / 1e6
print f3db_mhz
.endc
.end
