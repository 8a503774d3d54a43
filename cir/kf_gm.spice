.subckt kf_gm rail vss inp inn outp outn signal=1 common=1 cross=1.03
* a unit finger of nfet 1/3.6 and six stacked pfet 1/0.35 gives 15 uS at the typical rail
* the long nfet keeps flicker noise down and its offset sigma near 2.9 mV a finger
* the stack keeps each pfet at l=0.35 with 2.1 um2 of gate a finger
* junction areas take 0.29 um of contacted and 0.25 um of shared diffusion
* each device is one 1 um finger with m and mult its count, so the kit gives it a drawn finger's corner shift

* signal inverters, crossed for a positive coefficient
xsn_n outn inp vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=3.6 nf=1 m={signal} mult={signal} ad=0.29 as=0.29 pd={2+0.58/signal} ps={2+0.58/signal}
xsn_p1 outn inp sn1 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m={signal} mult={signal} ad=0.29 as=0.25 pd={2+0.58/signal} ps=2
xsn_p2 sn1 inp sn2 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m={signal} mult={signal} ad=0.25 as=0.25 pd=2 ps=2
xsn_p3 sn2 inp sn3 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m={signal} mult={signal} ad=0.25 as=0.25 pd=2 ps=2
xsn_p4 sn3 inp sn4 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m={signal} mult={signal} ad=0.25 as=0.25 pd=2 ps=2
xsn_p5 sn4 inp sn5 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m={signal} mult={signal} ad=0.25 as=0.25 pd=2 ps=2
xsn_p6 sn5 inp rail rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m={signal} mult={signal} ad=0.25 as=0.29 pd=2 ps={2+0.58/signal}

xsp_n outp inn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=3.6 nf=1 m={signal} mult={signal} ad=0.29 as=0.29 pd={2+0.58/signal} ps={2+0.58/signal}
xsp_p1 outp inn sp1 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m={signal} mult={signal} ad=0.29 as=0.25 pd={2+0.58/signal} ps=2
xsp_p2 sp1 inn sp2 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m={signal} mult={signal} ad=0.25 as=0.25 pd=2 ps=2
xsp_p3 sp2 inn sp3 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m={signal} mult={signal} ad=0.25 as=0.25 pd=2 ps=2
xsp_p4 sp3 inn sp4 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m={signal} mult={signal} ad=0.25 as=0.25 pd=2 ps=2
xsp_p5 sp4 inn sp5 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m={signal} mult={signal} ad=0.25 as=0.25 pd=2 ps=2
xsp_p6 sp5 inn rail rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m={signal} mult={signal} ad=0.25 as=0.29 pd=2 ps={2+0.58/signal}

* self-loaded common-mode inverters
* common fingers exceed signal fingers so that the common-mode gain stays near 0.44
xap_n outp outp vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=3.6 nf=1 m={common} mult={common} ad=0.29 as=0.29 pd={2+0.58/common} ps={2+0.58/common}
xap_p1 outp outp ap1 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m={common} mult={common} ad=0.29 as=0.25 pd={2+0.58/common} ps=2
xap_p2 ap1 outp ap2 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m={common} mult={common} ad=0.25 as=0.25 pd=2 ps=2
xap_p3 ap2 outp ap3 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m={common} mult={common} ad=0.25 as=0.25 pd=2 ps=2
xap_p4 ap3 outp ap4 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m={common} mult={common} ad=0.25 as=0.25 pd=2 ps=2
xap_p5 ap4 outp ap5 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m={common} mult={common} ad=0.25 as=0.25 pd=2 ps=2
xap_p6 ap5 outp rail rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m={common} mult={common} ad=0.25 as=0.29 pd=2 ps={2+0.58/common}

xan_n outn outn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=3.6 nf=1 m={common} mult={common} ad=0.29 as=0.29 pd={2+0.58/common} ps={2+0.58/common}
xan_p1 outn outn an1 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m={common} mult={common} ad=0.29 as=0.25 pd={2+0.58/common} ps=2
xan_p2 an1 outn an2 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m={common} mult={common} ad=0.25 as=0.25 pd=2 ps=2
xan_p3 an2 outn an3 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m={common} mult={common} ad=0.25 as=0.25 pd=2 ps=2
xan_p4 an3 outn an4 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m={common} mult={common} ad=0.25 as=0.25 pd=2 ps=2
xan_p5 an4 outn an5 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m={common} mult={common} ad=0.25 as=0.25 pd=2 ps=2
xan_p6 an5 outn rail rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m={common} mult={common} ad=0.25 as=0.29 pd=2 ps={2+0.58/common}

* cross-coupled common-mode inverters
* fingers a few percent wider than the self-loaded ones also cancel the output conductance
* the core sets the width of each cell, centred between the corners, the replica keeps 1.03 um
xcp_n outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w={cross} l=3.6 nf=1 m={common} mult={common} ad=0.29 as=0.29 pd={2+0.58/common} ps={2+0.58/common}
xcp_p1 outn outp cp1 rail sky130_fd_pr__pfet_01v8_lvt w={cross} l=0.35 nf=1 m={common} mult={common} ad=0.29 as=0.25 pd={2+0.58/common} ps=2
xcp_p2 cp1 outp cp2 rail sky130_fd_pr__pfet_01v8_lvt w={cross} l=0.35 nf=1 m={common} mult={common} ad=0.25 as=0.25 pd=2 ps=2
xcp_p3 cp2 outp cp3 rail sky130_fd_pr__pfet_01v8_lvt w={cross} l=0.35 nf=1 m={common} mult={common} ad=0.25 as=0.25 pd=2 ps=2
xcp_p4 cp3 outp cp4 rail sky130_fd_pr__pfet_01v8_lvt w={cross} l=0.35 nf=1 m={common} mult={common} ad=0.25 as=0.25 pd=2 ps=2
xcp_p5 cp4 outp cp5 rail sky130_fd_pr__pfet_01v8_lvt w={cross} l=0.35 nf=1 m={common} mult={common} ad=0.25 as=0.25 pd=2 ps=2
xcp_p6 cp5 outp rail rail sky130_fd_pr__pfet_01v8_lvt w={cross} l=0.35 nf=1 m={common} mult={common} ad=0.25 as=0.29 pd=2 ps={2+0.58/common}

xcn_n outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w={cross} l=3.6 nf=1 m={common} mult={common} ad=0.29 as=0.29 pd={2+0.58/common} ps={2+0.58/common}
xcn_p1 outp outn cn1 rail sky130_fd_pr__pfet_01v8_lvt w={cross} l=0.35 nf=1 m={common} mult={common} ad=0.29 as=0.25 pd={2+0.58/common} ps=2
xcn_p2 cn1 outn cn2 rail sky130_fd_pr__pfet_01v8_lvt w={cross} l=0.35 nf=1 m={common} mult={common} ad=0.25 as=0.25 pd=2 ps=2
xcn_p3 cn2 outn cn3 rail sky130_fd_pr__pfet_01v8_lvt w={cross} l=0.35 nf=1 m={common} mult={common} ad=0.25 as=0.25 pd=2 ps=2
xcn_p4 cn3 outn cn4 rail sky130_fd_pr__pfet_01v8_lvt w={cross} l=0.35 nf=1 m={common} mult={common} ad=0.25 as=0.25 pd=2 ps=2
xcn_p5 cn4 outn cn5 rail sky130_fd_pr__pfet_01v8_lvt w={cross} l=0.35 nf=1 m={common} mult={common} ad=0.25 as=0.25 pd=2 ps=2
xcn_p6 cn5 outn rail rail sky130_fd_pr__pfet_01v8_lvt w={cross} l=0.35 nf=1 m={common} mult={common} ad=0.25 as=0.29 pd=2 ps={2+0.58/common}
.ends kf_gm
