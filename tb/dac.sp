kanfilt rail DAC taps over every code
.param code0=0 code1=0 code2=0 code3=0 code4=0 code5=0
vvdd vdd 0 {vdd}
vvref vrefsource 0 {vref}
rvref vrefsource vref 1k
ven en 0 {vdd}
vcode0 code0 0 {vdd*code0}
vcode1 code1 0 {vdd*code1}
vcode2 code2 0 {vdd*code2}
vcode3 code3 0 {vdd*code3}
vcode4 code4 0 {vdd*code4}
vcode5 code5 0 {vdd*code5}
xdac vdd 0 vref en code0 code1 code2 code3 code4 code5 vtap kf_dac

* the regulator's input pair gate
cload vtap 0 50f

.control
let taps = vector(64)
let code = 0
repeat 64
  let rest = code
  let index = 5
  repeat 6
    let bit = floor(rest / 2 ^ index)
    alterparam code$&index = $&bit
    let rest = rest - bit * 2 ^ index
    let index = index - 1
  end
  reset
  op
  let taps[code] = v(vtap)
  let code = code + 1
end

* every step must be positive for a monotonic rail
let steps = taps[1,63] - taps[0,62]
let smallest = vecmin(steps) * 1e3
let largest = vecmax(steps) * 1e3
let first = taps[0]
let last = taps[63]
echo "vtap_first_v = $&first"
echo "vtap_last_v = $&last"
echo "min_step_mv = $&smallest"
echo "max_step_mv = $&largest"
.endc
.end
