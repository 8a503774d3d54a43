.subckt kf_slicer vdd vss pbias repl_en inp inn out
* enable
xpoff off repl_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 mult=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
xnoff off repl_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 mult=1 ad=0.12 as=0.12 pd=1.4 ps=1.4

* tail, two 4/1 lvt units on pbias, about 5 uA
xtail feed pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 m=2 mult=2 ad=0.58 as=1.16 pd=4.3 ps=8.6
xgate tail off feed vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.6 ps=2.6

* lvt pmos pair keeps the tail in saturation down to a 1.7 V supply at a 0.72 V input
xleft mirror inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
xright amplified inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
xload mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
xdrive amplified mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
xclamp amplified off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 mult=1 ad=0.12 as=0.12 pd=1.4 ps=1.4

* output inverters, the first one small to load the amplifier lightly
xp1 square amplified vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 mult=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
xn1 square amplified vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 mult=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
xp2 out square vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xn2 out square vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
.ends kf_slicer
