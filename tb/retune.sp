kanfilt search or retune at one temperature, for make retune-record
.include $ROOT/cir/kf_core.spice
.include $ROOT/cir/kf_replica.spice
.include $ROOT/cir/kf_top.spice
.include $ROOT/tb/fixture.inc

* retune, held_code and held_trim come from make retune-record, a run without them stops on the undefined names
* with retune set the held setting is retuned, otherwise one search runs and the held setting is not used
vretune retunesetting 0 {retune}
rretune retunesetting 0 1k
vheld heldsetting 0 {held_code + 64 * held_trim}
rheld heldsetting 0 1k

* the run's temperature as a node
btemperature temperature 0 v=temper

.control
let level = @vvdd[dc] / 2
set half = "$&level"
let level = @vvdd[dc]
set high = "$&level"
let retune = @vretune[dc]
set retune = "$&retune"
let setting = @vheld[dc]
let trim = floor(setting / 64)
let code = setting - 64 * trim
set held_code = "$&code"
set held_trim = "$&trim"
set settings = retune_settings.txt
shell rm -f retune_settings.txt

* search logic built in the run folder, the held setting passed as parameters
shell iverilog -g2012 -Pkf_tune_cosim.TRACK=$retune -Pkf_tune_cosim.HELD_CODE=$held_code -Pkf_tune_cosim.HELD_TRIM=$held_trim -o kf_tune_cosim $ROOT/rtl/kf_tune_cosim.sv $ROOT/rtl/kf_tune.sv $ROOT/rtl/kf_clock_gate.sv

* the search circuit, this deck with search set and the logic added, as in the filter bench
shell cp $inputdir/*.sp search.cir
shell sed -i /^[.]control/Q search.cir
shell sed -i s/search=0/search=1/ search.cir
shell sed -i 1r$ROOT/tb/filter_logic.inc search.cir

* temperature
save temperature
op
let temperature = v(temperature)
echo "$&temperature" > retune_temperature.txt
destroy all

* held code and trim before the retune
if $retune = 1
  set code = $held_code
  set trim = $held_trim
  set label = held
  source $ROOT/tb/held_setting.script
  save outp outn
  ac dec 40 10k 2meg
  let response = v(outp) - v(outn)
  wrdata held_ac.txt response
  rusage time
  destroy all
else
  echo "held none none" >> $settings
end

* the search or retune in kf_tune's own timing, ended by done or err
source search.cir
* reltol 1e-3 counts the same as 1e-4 or one count more in each window of the search (schematic core at tt)
* (534 449 414 467 498 516 525 against 533 448 414 466 498 515 524) in about half the time
option reltol=1e-3
save done err code5logic code4logic code3logic code2logic code1logic code0logic trim1logic trim0logic
stop when v(done) > 1.45
stop when v(err) > 1.45
tran 10n 600u 0 20n
rusage time

* code and trim from the logic's outputs
source $ROOT/tb/logic_result.script
echo "$finished $failed $stopped" > retune_end.txt
echo "ended $code $trim" >> $settings
destroy all
delete all
remcirc

* cutoff after a search or retune that ended with done
if $finished = 1
  set label = after
  source $ROOT/tb/held_setting.script
  save outp outn
  ac dec 40 10k 2meg
  let response = v(outp) - v(outn)
  wrdata after_ac.txt response
  rusage time
else
  echo "after none none" >> $settings
end
.endc
.end
