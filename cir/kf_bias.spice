.subckt kf_bias vdd vss vref en pbias

* sleep pull-up
xpullup pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pbias reference diode, one unit of the ldo mirrors
xdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* follower from vref sets about 2.5 uA across the resistor
xfollower pbias vref source vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr1 source r1 vss sky130_fd_pr__res_high_po w=0.35 l=80
xr2 r1 r2 vss sky130_fd_pr__res_high_po w=0.35 l=80
xr3 r2 r3 vss sky130_fd_pr__res_high_po w=0.35 l=80

* footer
xfooter r3 en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends kf_bias
