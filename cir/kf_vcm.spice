.subckt kf_vcm rail vss vcm
* four unit fingers of the core's inverter, input tied to output, about 3.5 uA at the typical rail
* output resistance near 17 kohm, it only drives the input stage's common-mode sense
xn vcm vcm vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=3.6 nf=1 m=4 mult=4 ad=0.29 as=0.29 pd=2.15 ps=2.15
xp1 vcm vcm s1 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=4 mult=4 ad=0.29 as=0.25 pd=2.15 ps=2
xp2 s1 vcm s2 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=4 mult=4 ad=0.25 as=0.25 pd=2 ps=2
xp3 s2 vcm s3 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=4 mult=4 ad=0.25 as=0.25 pd=2 ps=2
xp4 s3 vcm s4 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=4 mult=4 ad=0.25 as=0.25 pd=2 ps=2
xp5 s4 vcm s5 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=4 mult=4 ad=0.25 as=0.25 pd=2 ps=2
xp6 s5 vcm rail rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=4 mult=4 ad=0.25 as=0.29 pd=2 ps=2.15
cwire vcm vss 20f
.ends kf_vcm
