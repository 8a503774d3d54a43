.subckt kf_ldo vdd vss en pbias vtap rail

* enable complement
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26

* sleep clamps
xgateup gate en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfirstdown first enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
xraildown rail enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58

* first stage
xtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w={4*ntail} l=1 nf={ntail} ad=1.16 as=2.32 pd=9.16 ps=18.32
xpaira mirror vtap tail vdd sky130_fd_pr__pfet_01v8_lvt w={wpair} l={lpair} ad=1.16 as=2.32 pd=9.16 ps=18.32
xpairb first sense tail vdd sky130_fd_pr__pfet_01v8_lvt w={wpair} l={lpair} ad=1.16 as=2.32 pd=9.16 ps=18.32
xmirrora mirror mirror vss vss sky130_fd_pr__nfet_01v8 w={wmirror} l={lmirror} ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirrorb first mirror vss vss sky130_fd_pr__nfet_01v8 w={wmirror} l={lmirror} ad=0.58 as=0.58 pd=4.58 ps=4.58
xload first mirror vss sky130_fd_pr__res_high_po w=0.35 l={lload}

* second stage
xsecond gate first vss vss sky130_fd_pr__nfet_01v8 w={wmirror} l={lmirror} ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource gate pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w={4*nsecond*lsource} l={lsource} nf={nsecond} ad=1.16 as=1.16 pd=8.58 ps=8.58

* miller capacitor across the pass device
xnull gate zero vss sky130_fd_pr__res_high_po w=0.35 l={lnull}
xmiller zero rail sky130_fd_pr__cap_mim_m3_1 w={wcc} l={wcc}

* pass device
xpass drain gate vdd vdd sky130_fd_pr__pfet_01v8 w={wpass} l=0.18 nf={nfpass} ad=17.4 as=17.4 pd=130 ps=130
rdrain drain rail sky130_fd_pr__res_generic_m1 w=2 l=10

* feedback divider
xdiv1 rail div1 vss sky130_fd_pr__res_high_po w=0.35 l=50
xdiv2 div1 tap vss sky130_fd_pr__res_high_po w=0.35 l=50
xdiv3 tap div3 vss sky130_fd_pr__res_high_po w=0.35 l=50
xdiv4 div3 vss vss sky130_fd_pr__res_high_po w=0.35 l=50
rsense tap sense sky130_fd_pr__res_generic_m1 w=0.14 l=10
.ends kf_ldo
