.subckt kf_bias vdd vss vref en pbias

* sleep pull-up, l=0.18 for leakage
xpullup pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 m=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pbias diode, the unit that every pbias mirror copies
xdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* follower from vref, so vref carries no current
* about 0.6 V across 220 kohm gives 2.5 uA
xfollower pbias vref source vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xresistor1 source resistor1 vss sky130_fd_pr__res_high_po w=0.35 l=73
xresistor2 resistor1 resistor2 vss sky130_fd_pr__res_high_po w=0.35 l=73
xresistor3 resistor2 resistor3 vss sky130_fd_pr__res_high_po w=0.35 l=73

* footer
xfooter resistor3 en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends kf_bias
