kanfilt replica frequency and core cutoff at the searched setting and one code above
.include $ROOT/cir/kf_core.spice
.include $ROOT/cir/kf_replica.spice
.include $ROOT/cir/kf_top.spice
.include $ROOT/tb/fixture.inc

* searched_code and searched_trim come from the yield target, a run without them stops on the undefined names
* the replica starts near its final amplitude, and 14 us settle its period to about 0.01 %
* the windows hold their periods up to about 12 % slow
.param step_at=35u above=0
.func bit(value, weight) {floor(value / weight) - 2 * floor(value / (2 * weight))}

* the search logic's place, with search set the fixture's own sources rest at zero
* the code steps one up at step_at, or starts one up with above set
vsearchcode0 code0logic 0 pwl 0 {vdd*bit(searched_code+above, 1)} {step_at} {vdd*bit(searched_code+above, 1)} {step_at+1n} {vdd*bit(searched_code+above+1, 1)}
vsearchcode1 code1logic 0 pwl 0 {vdd*bit(searched_code+above, 2)} {step_at} {vdd*bit(searched_code+above, 2)} {step_at+1n} {vdd*bit(searched_code+above+1, 2)}
vsearchcode2 code2logic 0 pwl 0 {vdd*bit(searched_code+above, 4)} {step_at} {vdd*bit(searched_code+above, 4)} {step_at+1n} {vdd*bit(searched_code+above+1, 4)}
vsearchcode3 code3logic 0 pwl 0 {vdd*bit(searched_code+above, 8)} {step_at} {vdd*bit(searched_code+above, 8)} {step_at+1n} {vdd*bit(searched_code+above+1, 8)}
vsearchcode4 code4logic 0 pwl 0 {vdd*bit(searched_code+above, 16)} {step_at} {vdd*bit(searched_code+above, 16)} {step_at+1n} {vdd*bit(searched_code+above+1, 16)}
vsearchcode5 code5logic 0 pwl 0 {vdd*bit(searched_code+above, 32)} {step_at} {vdd*bit(searched_code+above, 32)} {step_at+1n} {vdd*bit(searched_code+above+1, 32)}
vsearchtrim0 trim0logic 0 {vdd*bit(searched_trim, 1)}
vsearchtrim1 trim1logic 0 {vdd*bit(searched_trim, 2)}
vsearchreplica replicalogic 0 pwl 0 0 {replica_at} 0 {replica_at+1n} {vdd*replica}

* the setting as numbers for the measurement
vsetting setting 0 {searched_code + 64 * searched_trim}
rsetting setting 0 1k

.control
let setting = @vsetting[dc]
echo "$&setting" > spread_setting.txt

* replica on at 1 us, 16 periods after the first wait, the step, 8 periods and 16 more
* steps of 20 ns at most leave about 0.02 % of edge noise on a window of 16 periods
alterparam search = 1
alterparam replica = 1
reset
save repl_clk replicalogic code0 code1 code2 code3 code4 code5 trim0 trim1
* the search's own tolerance, as the filter bench sets it, so that these counts are the search's
option reltol=1e-3
tran 10n 64u 0 20n
option reltol=1e-4
wrdata spread_replica.txt v(repl_clk) v(replicalogic) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(trim0) v(trim1)
rusage time
destroy all

* core alone at the searched setting, then one code above
alterparam replica = 0
reset
save outp outn xtop.rail code0 code1 code2 code3 code4 code5 trim0 trim1
op
let line0 = v(code0)
let line1 = v(code1)
let line2 = v(code2)
let line3 = v(code3)
let line4 = v(code4)
let line5 = v(code5)
let line6 = v(trim0)
let line7 = v(trim1)
echo "$&line0 $&line1 $&line2 $&line3 $&line4 $&line5 $&line6 $&line7" > spread_core_lines.txt
let rail = v(xtop.rail)
echo "$&rail" > spread_core_rail.txt
ac dec 100 10k 3meg
let response = v(outp) - v(outn)
wrdata spread_core.txt response
rusage time
destroy all

alterparam above = 1
reset
save outp outn xtop.rail code0 code1 code2 code3 code4 code5 trim0 trim1
op
let line0 = v(code0)
let line1 = v(code1)
let line2 = v(code2)
let line3 = v(code3)
let line4 = v(code4)
let line5 = v(code5)
let line6 = v(trim0)
let line7 = v(trim1)
echo "$&line0 $&line1 $&line2 $&line3 $&line4 $&line5 $&line6 $&line7" > spread_core_above_lines.txt
let rail = v(xtop.rail)
echo "$&rail" > spread_core_above_rail.txt
ac dec 100 10k 3meg
let response = v(outp) - v(outn)
wrdata spread_core_above.txt response
rusage time
.endc
.end
