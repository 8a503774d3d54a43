.subckt kf_ldo vdd vss en pbias vtap rail

* enable complement
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26

* sleep clamps
xgateup gate en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfirstdown first enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
xraildown rail enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58

* first stage tails, two units of kf_bias each
xtaila sourcea pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xtailb sourceb pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xdegen sourcea sourceb vdd sky130_fd_pr__res_high_po w=0.35 l={ldeg}

* input pair, reference on side a, feedback on side b
xpaira mirror vtap sourcea vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xpairb first sense sourceb vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32

* mirror load
xmirrora mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirrorb first mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* miller capacitor into the mirror side, which inverts it
xmiller rail mirror sky130_fd_pr__cap_mim_m3_1 w={wcc} l={wcc}

* second stage
xsecond gate first vss vss sky130_fd_pr__nfet_01v8_lvt w={wsec} l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfloor gate pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode gate gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58

* pass device
xpass rail gate vdd vdd sky130_fd_pr__pfet_01v8 w={wpass} l=0.18 nf={nfpass} ad=17.4 as=17.4 pd=130 ps=130

* feedback divider
xdiv1 rail div1 vss sky130_fd_pr__res_high_po w=0.35 l=50
xdiv2 div1 tap vss sky130_fd_pr__res_high_po w=0.35 l=50
xdiv3 tap div3 vss sky130_fd_pr__res_high_po w=0.35 l=50
xdiv4 div3 vss vss sky130_fd_pr__res_high_po w=0.35 l=50

* sense wire from the tap to the pair
rsense tap sense sky130_fd_pr__res_generic_m1 w=0.14 l=10
.ends kf_ldo
