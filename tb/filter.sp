kanfilt filter after the search
.include $ROOT/cir/kf_core.spice
.include $ROOT/cir/kf_replica.spice
.include $ROOT/cir/kf_top.spice
.include $ROOT/tb/fixture.inc

* the run's temperature as a node, read at the first operating point
btemperature temperature 0 v=temper

.control
* values that outlive the plots and circuits are kept in variables
let level = @vvdd[dc] / 2
set half = "$&level"
let level = @vvdd[dc]
set high = "$&level"
set enable_at = 2e-6

* search logic built in the run folder
shell iverilog -g2012 -o kf_tune_cosim $ROOT/rtl/kf_tune_cosim.sv $ROOT/rtl/kf_tune.sv $ROOT/rtl/kf_clock_gate.sv

* an Icarus simulation starts once in an ngspice process, and every analysis starts its instance anew,
* so the search runs alone in a second circuit, this deck with search set and the logic added
* ngspice drops quotes, backslashes and commas from shell lines, so these need none
shell cp $inputdir/*.sp search.cir
shell sed -i /^[.]control/Q search.cir
shell sed -i s/search=0/search=1/ search.cir
shell sed -i 1r$ROOT/tb/filter_logic.inc search.cir

* a sourced circuit takes no alterparam, and this one is never reset after it, so from here on
* alter sets every source, and each analysis prints the code and trim that the sources hold

* operating point with every logic line low, as the search circuit starts
foreach line vcode0 vcode1 vcode2 vcode3 vcode4 vcode5 vtrim0 vtrim1
  alter $line dc = 0
end
op
let start_vcm = v(vcm)
let start_offset = v(outp) - v(outn)
let search_temperature = v(temperature)
set reference_vcm = "$&start_vcm"
set reference_offset = "$&start_offset"
set search_temperature = "$&search_temperature"
destroy all

* one search in kf_tune's own timing, ended by done or err
source search.cir
* reltol 1e-3 counts the same as 1e-4 or one count more in each window of the search (schematic core at tt)
* (534 449 414 467 498 516 525 against 533 448 414 466 498 515 524) in about half the time
option reltol=1e-3
save vcm outp outn done err code5logic code4logic code3logic code2logic code1logic code0logic trim1logic trim0logic
stop when v(done) > 1.45
stop when v(err) > 1.45
tran 10n 600u 0 20n
rusage time

* both circuits hold the same mismatch draw, seen in the state they start from
* a draw of its own moves the output offset by millivolts, the solver agrees to well under a microvolt
let vcm_error = abs(v(vcm)[0] - $reference_vcm)
let offset_error = abs(v(outp)[0] - v(outn)[0] - $reference_offset)
echo "start offset $reference_offset V, search circuit against this one: vcm $&vcm_error V, offset $&offset_error V"
if vcm_error gt 10e-6
  echo "error: the search circuit does not start as this one"
  quit 1
end
if offset_error gt 1e-6
  echo "error: the search circuit does not start as this one"
  quit 1
end

* code and trim from the logic's outputs
source $ROOT/tb/logic_result.script
if $finished = 0
  echo "error: the search did not end with done"
  quit 1
end
if $failed = 1
  echo "error: the search ended with err"
  quit 1
end
echo "code = $code"
echo "trim = $trim"
set settings = settings.txt
echo "search $code $trim" > $settings
destroy all
delete all
remcirc

* held code and trim for AC, noise and the wake
set label = ac
source $ROOT/tb/held_setting.script
save outp outn
ac dec 40 10k 10meg
let response = v(outp) - v(outn)
wrdata filter_ac.txt response
rusage time
destroy all
delete all

* default solver, since KLU breaks .noise
* the sweep runs past 2 MHz so that the band ends inside it
set label = noise
source $ROOT/tb/held_setting.script
noise v(outp,outn) vinp dec 20 1k 10meg
setplot previous
wrdata noise.txt onoise_spectrum
rusage time
destroy all

* asleep through the operating point with the tone running, enable at 2 us
let rise = $enable_at + 1n
alter @ven[pwl] = [ 0 0 $enable_at 0 $&rise $high ]
set label = wake
source $ROOT/tb/held_setting.script
save outp outn inp inn vvdd#branch vvref#branch
tran 5n 32u 0 10n
let output = v(outp) - v(outn)
let input = v(inp) - v(inn)
let current = -(i(vvdd) + i(vvref))
wrdata wake.txt output input current
echo $enable_at > wake_enable.txt
rusage time
destroy all
delete all

* untrimmed response at code 32 and trim 10, awake again
alter @ven[pwl] = [ 0 $high 1 $high ]
foreach line vcode4 vcode3 vcode2 vcode1 vcode0 vtrim0
  alter $line dc = 0
end
alter vcode5 dc = $high
alter vtrim1 dc = $high
let held = 32 * (@vcode5[dc] gt $half) + 16 * (@vcode4[dc] gt $half) + 8 * (@vcode3[dc] gt $half)
let held = held + 4 * (@vcode2[dc] gt $half) + 2 * (@vcode1[dc] gt $half) + (@vcode0[dc] gt $half)
let held_trim = 2 * (@vtrim1[dc] gt $half) + (@vtrim0[dc] gt $half)
echo "untrimmed at code $&held trim $&held_trim"
echo "untrimmed $&held $&held_trim" >> $settings
save outp outn
ac dec 40 10k 10meg
let response = v(outp) - v(outn)
wrdata untrimmed_ac.txt response
rusage time
destroy all

* held code and trim at the far end of the range, 70 C after a search at 0 or 27 C, 0 C after one at 70 C
* option temp sets the temperature of the analyses that follow
let far = 70 * ($search_temperature lt 35)
option temp=$&far
set label = far
source $ROOT/tb/held_setting.script
save outp outn temperature
op
let far_temperature = v(temperature)
echo "held code at $&far_temperature C"
echo "$&far_temperature" > far_temperature.txt
destroy all
ac dec 40 10k 2meg
let response = v(outp) - v(outn)
wrdata far_ac.txt response
rusage time
.endc
.end
