* tuning search with the arithmetic of kf_tune
* threshold is the calibrated target less half a code, equal to kf_tune's THRESHOLD
.control
set threshold = 535
let window = 40u
let trim = 0
let code = 0
let step = 0
alterparam replica = 1

* eight trial steps, then a ninth that holds the result with the replica off
repeat 9
  if step < 2
    let weight = 2 ^ (1 - step)
    let trial_trim = trim + weight
    let trial_code = 32
  end
  if step >= 2
    let weight = 2 ^ (7 - step)
    let trial_trim = trim
    let trial_code = code + weight
  end
  if step = 8
    let trial_code = code
    alterparam replica = 0
  end

  * apply the setting
  let bit = floor(trial_trim / 2)
  alterparam trim1 = $&bit
  let bit = trial_trim - 2 * floor(trial_trim / 2)
  alterparam trim0 = $&bit
  let rest = trial_code
  let index = 5
  repeat 6
    let bit = floor(rest / 2 ^ index)
    alterparam code$&index = $&bit
    let rest = rest - bit * 2 ^ index
    let index = index - 1
  end
  reset

  if step < 8
    * count 32 MHz over 16 replica periods once the replica has settled
    let stop = 8u + window
    tran 10n $&stop 0 20n
    meas tran counted trig v(repl_clk) val=0.85 rise=1 td=8u targ v(repl_clk) val=0.85 rise=17 td=8u
    let count = floor(counted * 32e6)
    if count > 4095
      let count = 4095
    end
    echo "search step $&step trim $&trial_trim code $&trial_code count $&count"

    * keep the trial bit when slow
    if count > $threshold
      if step < 2
        let trim = trial_trim
      else
        let code = trial_code
      end
    end
    * the next trial can be a good deal slower than this one after a fast decision
    let window = counted * 1.8
  end
  let step = step + 1
end
echo "code = $&code"
echo "trim = $&trim"
.endc
