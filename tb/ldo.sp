kanfilt tuning-rail regulator loop gain
.include $ROOT/cir/kf_core.spice
.include $ROOT/cir/kf_replica.spice

* KLU ran this bench at tt in 138 s against 187 s with the default solver, with the same margins to six digits
.option klu

* three regulators side by side, loaded by the divider alone, the core, and the core with the replica
.param code0=0 code1=0 code2=0 code3=0 code4=0 code5=1 trim0=0 trim1=1
vvdd vdd 0 {vdd}
vvref vrefsource 0 {vref}
ven ensource 0 {vdd}
vcode0 code0source 0 {vdd*code0}
vcode1 code1source 0 {vdd*code1}
vcode2 code2source 0 {vdd*code2}
vcode3 code3source 0 {vdd*code3}
vcode4 code4source 0 {vdd*code4}
vcode5 code5source 0 {vdd*code5}
vtrim0 trim0source 0 {vdd*trim0}
vtrim1 trim1source 0 {vdd*trim1}
rtrim0 trim0source trim0 100
rtrim1 trim1source trim1 100
vreplica replicasource 0 {vdd}
rreplica replicasource repl_en 100

.subckt rail_source vdd vrefsource ensource code0source code1source code2source code3source code4source code5source pbias rail
rvref vrefsource vref 1k
ren ensource en 100
rcode0 code0source code0 100
rcode1 code1source code1 100
rcode2 code2source code2 100
rcode3 code3source code3 100
rcode4 code4source code4 100
rcode5 code5source code5 100
xbias vdd 0 vref en pbias kf_bias
xdac vdd 0 vref en code0 code1 code2 code3 code4 code5 vtap kf_dac
xldo vdd 0 en pbias vtap rail kf_ldo

* estimated wire loads, as in kf_top
cwire_rail rail 0 150f
cwire_vtap vtap 0 50f
cwire_pbias pbias 0 50f
.ends rail_source

xdivider vdd vrefsource ensource code0source code1source code2source code3source code4source code5source pbias_divider rail_divider rail_source
xcore vdd vrefsource ensource code0source code1source code2source code3source code4source code5source pbias_core rail_core rail_source
xboth vdd vrefsource ensource code0source code1source code2source code3source code4source code5source pbias_both rail_both rail_source

* filter loads, inputs held at the core's common mode by the driving stage
xfilter_core vdd rail_core 0 trim0 trim1 inp_core inn_core outp_core outn_core kf_core
xvcm_core rail_core 0 vcm_core kf_vcm
efollow_core common_core 0 vcm_core 0 1
rinp_core common_core inp_core 1k
rinn_core common_core inn_core 1k
cloadp_core outp_core 0 0.2p
cloadn_core outn_core 0 0.2p

xfilter_both vdd rail_both 0 trim0 trim1 inp_both inn_both outp_both outn_both kf_core
xvcm_both rail_both 0 vcm_both kf_vcm
efollow_both common_both 0 vcm_both 0 1
rinp_both common_both inp_both 1k
rinn_both common_both inn_both 1k
cloadp_both outp_both 0 0.2p
cloadn_both outn_both 0 0.2p
xreplica_both vdd rail_both 0 pbias_both repl_en trim0 trim1 replicap_both replican_both kf_replica

* main loop breaks across the sense wire from the divider tap to the input pair
vmain_divider xdivider.xldo.sense xdivider.xldo.tap dc 0 ac 0
imain_divider 0 xdivider.xldo.tap dc 0 ac 0
vmain_core xcore.xldo.sense xcore.xldo.tap dc 0 ac 0
imain_core 0 xcore.xldo.tap dc 0 ac 0
vmain_both xboth.xldo.sense xboth.xldo.tap dc 0 ac 0
imain_both 0 xboth.xldo.tap dc 0 ac 0

* miller loop breaks across the wire from the pass device's drain to the rail
* with the sense node grounded for ac, which opens the main loop
vmiller_divider rail_divider xdivider.xldo.drain dc 0 ac 0
imiller_divider 0 xdivider.xldo.drain dc 0 ac 0
cground_divider xdivider.xldo.sense 0 1e-18
vmiller_core rail_core xcore.xldo.drain dc 0 ac 0
imiller_core 0 xcore.xldo.drain dc 0 ac 0
cground_core xcore.xldo.sense 0 1e-18
vmiller_both rail_both xboth.xldo.drain dc 0 ac 0
imiller_both 0 xboth.xldo.drain dc 0 ac 0
cground_both xboth.xldo.sense 0 1e-18

.control
set num_threads=1
let worst = 1000
let worst_crossover = 0
let worst_miller = 1000
let worst_miller_crossover = 0
let failures = 0
let opened = 0
let crossover = 0
let phase = 0
foreach code 0 32 63
  let rest = $code
  let index = 5
  repeat 6
    let bit = floor(rest / 2 ^ index)
    alterparam code$&index = $&bit
    let rest = rest - bit * 2 ^ index
    let index = index - 1
  end
  reset

  op
  foreach load divider core both
    let level = v(rail_{$load})
    echo "rail at code $code, load $load: $&level V"
  end

  let opened = 0
  foreach path main miller
    if opened > 0
      foreach load divider core both
        alter cground_{$load} capacitance = 1
      end
    end

    * voltage injection, then current injection
    foreach load divider core both
      alter @v{$path}_{$load}[acmag] = 1
    end
    ac dec 40 10k 1g
    set voltage_plot = $curplot
    foreach load divider core both
      alter @v{$path}_{$load}[acmag] = 0
      alter @i{$path}_{$load}[acmag] = 1
    end
    ac dec 40 10k 1g
    foreach load divider core both
      alter @i{$path}_{$load}[acmag] = 0
    end

    * loop gain by Middlebrook's double injection
    foreach load divider core both
      if opened > 0
        let driven = {$voltage_plot}.v(x{$load}.xldo.drain)
        let forward = {$voltage_plot}.v(rail_{$load})
      else
        let driven = {$voltage_plot}.v(x{$load}.xldo.tap)
        let forward = {$voltage_plot}.v(x{$load}.xldo.sense)
      end
      let voltage_gain = -driven / forward
      let into_load = -i(v{$path}_{$load})
      let current_gain = (1 - into_load) / into_load
      let loop = (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)
      let loop_magnitude = mag(loop)
      let loop_phase = 180 / pi * cph(loop)
      let crossover = -1
      meas ac crossover when loop_magnitude=1 fall=1
      if crossover < 0
        echo "error: no crossover in the $path loop at code $code, load $load"
        let failures = failures + 1
      else
        meas ac phase find loop_phase at=$&crossover
        let margin = 180 + phase
        let crossover_mhz = crossover / 1e6
        echo "$path loop at code $code, load $load: $&margin degrees at $&crossover_mhz MHz"
        if opened > 0
          if margin < worst_miller
            let worst_miller = margin
            let worst_miller_crossover = crossover_mhz
          end
        else
          if margin < worst
            let worst = margin
            let worst_crossover = crossover_mhz
          end
        end
      end
    end

    foreach load divider core both
      alter cground_{$load} capacitance = 1e-18
    end
    let opened = opened + 1
  end
end

if failures > 0
  echo "error: $&failures loop measurements failed"
  quit 1
end
echo "main_pm_deg = $&worst"
echo "main_crossover_mhz = $&worst_crossover"
echo "miller_pm_deg = $&worst_miller"
echo "miller_crossover_mhz = $&worst_miller_crossover"

* the regulator is stable only if both loops are
if worst_miller < worst
  let worst = worst_miller
  let worst_crossover = worst_miller_crossover
end
echo "pm_deg = $&worst"
echo "crossover_mhz = $&worst_crossover"
.endc
.end
