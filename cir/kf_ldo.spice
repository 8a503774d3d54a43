.subckt kf_ldo vdd vss en pbias vtap rail

* enable complement
xinvertn disable en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 m=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvertp disable en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 m=1 mult=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* sleep clamps, l=0.18 because l=0.15 leaks at 1.9 V and 70 C
xgateup gate en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 m=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfirstdown first disable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 m=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* discharges a few pF of rail in tens of ns
xraildown rail disable vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* first stage
* two pbias units, 5 uA
xtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 m=2 mult=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* lvt pair keeps the tail in saturation at a 0.725 V input and a 1.7 V supply
* 32 um2 a side keeps the rail offset near 8 mV sigma
xpaira mirror vtap tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 m=4 mult=4 ad=0.58 as=0.87 pd=4.58 ps=6.87
xpairb first sense tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 m=4 mult=4 ad=0.58 as=0.87 pd=4.58 ps=6.87
xmirrora mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirrorb first mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* about 100 kohm sets the first stage's gain near 2 and keeps its pole above 20 MHz
* the pass gate is then the only slow node
xload first mirror vss sky130_fd_pr__res_high_po w=0.35 l=110

* second stage
* a copy of the mirror device, so its current matches the one pbias unit above it
xsecond gate first vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource gate pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* miller capacitor across the pass device, 2 pF
* the 10 kohm nulling resistor exceeds 1/gm of the pass device at the divider's 5 uA,
* so the capacitor's zero stays in the left half plane at every load
xnull gate zero vss sky130_fd_pr__res_high_po w=0.35 l=10
xmiller zero rail sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* pass device, 1.2 mA at 250 mV dropout with the gate at 0.55 V (ss, 0 C)
* l=0.18 because l=0.15 leaks 1.5 uA at ff, 70 C and 1.9 V
xpass drain gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.18 nf=1 m=24 mult=24 ad=0.725 as=0.8708 pd=5.417 ps=6.5
* drain wire to the rail, the loop-gain bench injects across it
rdrain drain rail sky130_fd_pr__res_generic_m1 w=2 l=10

* feedback divider, four equal units for an exact half, about 7 uA at 1.45 V
xdivider1 rail divider1 vss sky130_fd_pr__res_high_po w=0.35 l=50
xdivider2 divider1 tap vss sky130_fd_pr__res_high_po w=0.35 l=50
xdivider3 tap divider3 vss sky130_fd_pr__res_high_po w=0.35 l=50
xdivider4 divider3 vss vss sky130_fd_pr__res_high_po w=0.35 l=50
* sense wire from the tap to the pair, the loop-gain bench injects across it
rsense tap sense sky130_fd_pr__res_generic_m1 w=0.14 l=10
.ends kf_ldo
