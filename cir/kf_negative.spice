.subckt kf_negative rail vss outp outn
* one unit finger a side, cross-coupled, so the negative conductance is one unit gm at every rail and corner
* it also loads each node with one finger's gate, as a signal input does
xleft_n outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=3.6 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleft_p1 outn outp left_p1 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=1 mult=1 ad=0.29 as=0.25 pd=2.58 ps=2
xleft_p2 left_p1 outp left_p2 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=1 mult=1 ad=0.25 as=0.25 pd=2 ps=2
xleft_p3 left_p2 outp left_p3 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=1 mult=1 ad=0.25 as=0.25 pd=2 ps=2
xleft_p4 left_p3 outp left_p4 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=1 mult=1 ad=0.25 as=0.25 pd=2 ps=2
xleft_p5 left_p4 outp left_p5 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=1 mult=1 ad=0.25 as=0.25 pd=2 ps=2
xleft_p6 left_p5 outp rail rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=1 mult=1 ad=0.25 as=0.29 pd=2 ps=2.58

xright_n outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=3.6 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xright_p1 outp outn right_p1 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=1 mult=1 ad=0.29 as=0.25 pd=2.58 ps=2
xright_p2 right_p1 outn right_p2 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=1 mult=1 ad=0.25 as=0.25 pd=2 ps=2
xright_p3 right_p2 outn right_p3 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=1 mult=1 ad=0.25 as=0.25 pd=2 ps=2
xright_p4 right_p3 outn right_p4 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=1 mult=1 ad=0.25 as=0.25 pd=2 ps=2
xright_p5 right_p4 outn right_p5 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=1 mult=1 ad=0.25 as=0.25 pd=2 ps=2
xright_p6 right_p5 outn rail rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=1 mult=1 ad=0.25 as=0.29 pd=2 ps=2.58
.ends kf_negative
