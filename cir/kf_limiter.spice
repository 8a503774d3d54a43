.subckt kf_limiter rail vss outp outn
* gain of three, three unit fingers into one self-loaded finger, a ratio that holds at every rail and corner
xgain_left_n swingn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=3.6 nf=1 m=3 mult=3 ad=0.29 as=0.29 pd=2.193 ps=2.193
xgain_left_p1 swingn outp gain_left_1 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=3 mult=3 ad=0.29 as=0.25 pd=2.193 ps=2
xgain_left_p2 gain_left_1 outp gain_left_2 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=3 mult=3 ad=0.25 as=0.25 pd=2 ps=2
xgain_left_p3 gain_left_2 outp gain_left_3 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=3 mult=3 ad=0.25 as=0.25 pd=2 ps=2
xgain_left_p4 gain_left_3 outp gain_left_4 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=3 mult=3 ad=0.25 as=0.25 pd=2 ps=2
xgain_left_p5 gain_left_4 outp gain_left_5 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=3 mult=3 ad=0.25 as=0.25 pd=2 ps=2
xgain_left_p6 gain_left_5 outp rail rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=3 mult=3 ad=0.25 as=0.29 pd=2 ps=2.193
xgain_right_n swingp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=3.6 nf=1 m=3 mult=3 ad=0.29 as=0.29 pd=2.193 ps=2.193
xgain_right_p1 swingp outn gain_right_1 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=3 mult=3 ad=0.29 as=0.25 pd=2.193 ps=2
xgain_right_p2 gain_right_1 outn gain_right_2 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=3 mult=3 ad=0.25 as=0.25 pd=2 ps=2
xgain_right_p3 gain_right_2 outn gain_right_3 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=3 mult=3 ad=0.25 as=0.25 pd=2 ps=2
xgain_right_p4 gain_right_3 outn gain_right_4 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=3 mult=3 ad=0.25 as=0.25 pd=2 ps=2
xgain_right_p5 gain_right_4 outn gain_right_5 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=3 mult=3 ad=0.25 as=0.25 pd=2 ps=2
xgain_right_p6 gain_right_5 outn rail rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=3 mult=3 ad=0.25 as=0.29 pd=2 ps=2.193
xload_left_n swingn swingn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=3.6 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_left_p1 swingn swingn load_left_1 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=1 mult=1 ad=0.29 as=0.25 pd=2.58 ps=2
xload_left_p2 load_left_1 swingn load_left_2 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=1 mult=1 ad=0.25 as=0.25 pd=2 ps=2
xload_left_p3 load_left_2 swingn load_left_3 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=1 mult=1 ad=0.25 as=0.25 pd=2 ps=2
xload_left_p4 load_left_3 swingn load_left_4 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=1 mult=1 ad=0.25 as=0.25 pd=2 ps=2
xload_left_p5 load_left_4 swingn load_left_5 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=1 mult=1 ad=0.25 as=0.25 pd=2 ps=2
xload_left_p6 load_left_5 swingn rail rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=1 mult=1 ad=0.25 as=0.29 pd=2 ps=2.58
xload_right_n swingp swingp vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=3.6 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_right_p1 swingp swingp load_right_1 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=1 mult=1 ad=0.29 as=0.25 pd=2.58 ps=2
xload_right_p2 load_right_1 swingp load_right_2 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=1 mult=1 ad=0.25 as=0.25 pd=2 ps=2
xload_right_p3 load_right_2 swingp load_right_3 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=1 mult=1 ad=0.25 as=0.25 pd=2 ps=2
xload_right_p4 load_right_3 swingp load_right_4 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=1 mult=1 ad=0.25 as=0.25 pd=2 ps=2
xload_right_p5 load_right_4 swingp load_right_5 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=1 mult=1 ad=0.25 as=0.25 pd=2 ps=2
xload_right_p6 load_right_5 swingp rail rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=1 mult=1 ad=0.25 as=0.29 pd=2 ps=2.58

* clamp gate one diode above the trip point of a unit inverter, so it follows the outputs' common mode
* diode and clamp short and wide enough to stay in weak inversion at the unit current
xtrip_n trip trip vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=3.6 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrip_p1 clampgate trip trip_1 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=1 mult=1 ad=0.29 as=0.25 pd=2.58 ps=2
xtrip_p2 trip_1 trip trip_2 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=1 mult=1 ad=0.25 as=0.25 pd=2 ps=2
xtrip_p3 trip_2 trip trip_3 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=1 mult=1 ad=0.25 as=0.25 pd=2 ps=2
xtrip_p4 trip_3 trip trip_4 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=1 mult=1 ad=0.25 as=0.25 pd=2 ps=2
xtrip_p5 trip_4 trip trip_5 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=1 mult=1 ad=0.25 as=0.25 pd=2 ps=2
xtrip_p6 trip_5 trip rail rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=1 mult=1 ad=0.25 as=0.29 pd=2 ps=2.58
* thirty-two diode fingers to one clamp finger make the clamp hold the amplified swing near 120 mV a side
xdiode clampgate clampgate trip vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 m=32 mult=32 ad=0.29 as=0.29 pd=2.518 ps=2.518
xclamp swingp clampgate swingn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* amplified swing back into the outputs, three unit fingers of negative conductance until the clamp holds it
xback_left_n outp swingn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=3.6 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xback_left_p1 outp swingn back_left_1 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=1 mult=1 ad=0.29 as=0.25 pd=2.58 ps=2
xback_left_p2 back_left_1 swingn back_left_2 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=1 mult=1 ad=0.25 as=0.25 pd=2 ps=2
xback_left_p3 back_left_2 swingn back_left_3 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=1 mult=1 ad=0.25 as=0.25 pd=2 ps=2
xback_left_p4 back_left_3 swingn back_left_4 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=1 mult=1 ad=0.25 as=0.25 pd=2 ps=2
xback_left_p5 back_left_4 swingn back_left_5 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=1 mult=1 ad=0.25 as=0.25 pd=2 ps=2
xback_left_p6 back_left_5 swingn rail rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=1 mult=1 ad=0.25 as=0.29 pd=2 ps=2.58
xback_right_n outn swingp vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=3.6 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xback_right_p1 outn swingp back_right_1 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=1 mult=1 ad=0.29 as=0.25 pd=2.58 ps=2
xback_right_p2 back_right_1 swingp back_right_2 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=1 mult=1 ad=0.25 as=0.25 pd=2 ps=2
xback_right_p3 back_right_2 swingp back_right_3 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=1 mult=1 ad=0.25 as=0.25 pd=2 ps=2
xback_right_p4 back_right_3 swingp back_right_4 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=1 mult=1 ad=0.25 as=0.25 pd=2 ps=2
xback_right_p5 back_right_4 swingp back_right_5 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=1 mult=1 ad=0.25 as=0.25 pd=2 ps=2
xback_right_p6 back_right_5 swingp rail rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=1 mult=1 ad=0.25 as=0.29 pd=2 ps=2.58

* three self-loaded unit fingers cancel that path at small swing, so the cell adds loss only once the clamp holds
xdamping_left_n outp outp vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=3.6 nf=1 m=3 mult=3 ad=0.29 as=0.29 pd=2.193 ps=2.193
xdamping_left_p1 outp outp damping_left_1 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=3 mult=3 ad=0.29 as=0.25 pd=2.193 ps=2
xdamping_left_p2 damping_left_1 outp damping_left_2 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=3 mult=3 ad=0.25 as=0.25 pd=2 ps=2
xdamping_left_p3 damping_left_2 outp damping_left_3 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=3 mult=3 ad=0.25 as=0.25 pd=2 ps=2
xdamping_left_p4 damping_left_3 outp damping_left_4 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=3 mult=3 ad=0.25 as=0.25 pd=2 ps=2
xdamping_left_p5 damping_left_4 outp damping_left_5 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=3 mult=3 ad=0.25 as=0.25 pd=2 ps=2
xdamping_left_p6 damping_left_5 outp rail rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=3 mult=3 ad=0.25 as=0.29 pd=2 ps=2.193
xdamping_right_n outn outn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=3.6 nf=1 m=3 mult=3 ad=0.29 as=0.29 pd=2.193 ps=2.193
xdamping_right_p1 outn outn damping_right_1 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=3 mult=3 ad=0.29 as=0.25 pd=2.193 ps=2
xdamping_right_p2 damping_right_1 outn damping_right_2 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=3 mult=3 ad=0.25 as=0.25 pd=2 ps=2
xdamping_right_p3 damping_right_2 outn damping_right_3 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=3 mult=3 ad=0.25 as=0.25 pd=2 ps=2
xdamping_right_p4 damping_right_3 outn damping_right_4 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=3 mult=3 ad=0.25 as=0.25 pd=2 ps=2
xdamping_right_p5 damping_right_4 outn damping_right_5 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=3 mult=3 ad=0.25 as=0.25 pd=2 ps=2
xdamping_right_p6 damping_right_5 outn rail rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=3 mult=3 ad=0.25 as=0.29 pd=2 ps=2.193
.ends kf_limiter
