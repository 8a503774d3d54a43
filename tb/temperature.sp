kanfilt held code over temperature
.include $ROOT/cir/kf_core.spice
.include $ROOT/cir/kf_replica.spice
.include $ROOT/cir/kf_top.spice
.include $ROOT/tb/fixture.inc

* held_code and held_trim come from --at, a run without them stops on the undefined names
vsetting setting 0 {held_code + 64 * held_trim}
rsetting setting 0 1k

* the analysis temperature as a node
btemperature temperature 0 v=temper

.control
set num_threads=1

* held code and trim on the fixture's logic sources
let setting = @vsetting[dc]
let held_trim = floor(setting / 64)
let rest = setting - 64 * held_trim
let index = 5
repeat 6
  let bit = floor(rest / 2 ^ index)
  alterparam code$&index = $&bit
  let rest = rest - bit * 2 ^ index
  let index = index - 1
end
let bit = floor(held_trim / 2)
alterparam trim1 = $&bit
let bit = held_trim - 2 * bit
alterparam trim0 = $&bit
reset

* the run's own temperature first, then the ends and the middle of the range
* option temp sets the temperature of the analyses that follow
let failures = 0
let point = 0
foreach temperature own 0 27 70
  if point > 0
    option temp=$temperature
  end
  let point = point + 1
  save outp outn xtop.rail temperature code0 code1 code2 code3 code4 code5 trim0 trim1
  op
  let held = 32 * (v(code5) gt 0.9) + 16 * (v(code4) gt 0.9) + 8 * (v(code3) gt 0.9)
  let held = held + 4 * (v(code2) gt 0.9) + 2 * (v(code1) gt 0.9) + (v(code0) gt 0.9)
  let held_trim = 2 * (v(trim1) gt 0.9) + (v(trim0) gt 0.9)
  let celsius = v(temperature)
  let rail = v(xtop.rail)
  set celsius = "$&celsius"
  set held = "$&held"
  set held_trim = "$&held_trim"
  set rail = "$&rail"

  * passband gain at 10 kHz
  ac lin 1 10k 10k
  let gain_db = db(v(outp) - v(outn))
  let corner = gain_db - 3.0103
  set gain = "$&gain_db"
  set corner = "$&corner"

  * band around the cutoff, wide enough for a flat rail's drift over the range
  * steps of 1.16 % put a straight line between points within 0.004 % of the -3 dB point
  ac dec 200 0.7meg 1.45meg
  let response = db(v(outp) - v(outn))
  let last = length(response) - 1
  let f3db_hz = -1
  if response[0] > $corner
    if response[last] < $corner
      meas ac f3db_hz when response = $corner fall=1
    end
  end
  if f3db_hz < 0
    echo "error: the cutoff at $celsius C is outside the band"
    let failures = failures + 1
  else
    let f3db_mhz = f3db_hz / 1e6
    echo "at $celsius C, code $held trim $held_trim: rail $rail V, gain $gain dB, cutoff $&f3db_mhz MHz"
    if point = 1
      echo "rail_v = $rail"
      echo "gain_db = $gain"
      echo "f3db_mhz = $&f3db_mhz"
    else
      echo "rail_v_$temperature = $rail"
      echo "f3db_mhz_$temperature = $&f3db_mhz"
    end
  end
end

if failures > 0
  echo "error: $&failures cutoffs were not found"
  quit 1
end
.endc
.end
