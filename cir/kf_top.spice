.subckt kf_top vdd vss vref en repl_en code0 code1 code2 code3 code4 code5 trim0 trim1 inp inn outp outn vcm repl_clk
* tuning rail
xbias vdd vss vref en pbias kf_bias
xdac vdd vss vref en code0 code1 code2 code3 code4 code5 vtap kf_dac
xldo vdd vss en pbias vtap rail kf_ldo

* filter and its common mode
xcore vdd rail vss trim0 trim1 inp inn outp outn kf_core
xvcm rail vss vcm kf_vcm

* replica and slicer, search only
xreplica vdd rail vss pbias repl_en trim0 trim1 replicap replican kf_replica
xslicer vdd vss pbias repl_en replicap replican repl_clk kf_slicer

* estimated wire loads, rail and tap run across the core
cwire_rail rail vss 150f
cwire_vtap vtap vss 50f
cwire_pbias pbias vss 50f
.ends kf_top
