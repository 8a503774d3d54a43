.subckt kf_negative vdd rail vss pbias off outp outn
* tail mirror, one 4/1 lvt unit on pbias gives about 2.5 uA
xsource feed pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
xgate mirror off feed vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xdiode mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6
xclamp mirror off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
* tail at 1.5 times the mirror, about 3.7 uA, so the loop still starts at code 63 at ff_hot
xtail tail mirror vss vss sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.6 ps=6.6

* cross-coupled pair in weak inversion, about 1.5 unit fingers of negative gm
* it saturates and so sets the amplitude
xleft outp outn tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
xright outn outp tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
.ends kf_negative
