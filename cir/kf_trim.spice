.subckt kf_trim vdd vss trim0 trim1 connect1 connect2 connect3 open1 open2 open3
* thermometer decode, group k connects while trim < k
* minimum-width 01v8 gates, they only drive switch gates

* connect1 = nand(trim1, trim0)
xp1a connect1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 mult=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
xp1b connect1 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 mult=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
xn1a connect1 trim1 n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 mult=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
xn1b n1 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 mult=1 ad=0.12 as=0.12 pd=1.4 ps=1.4

* connect2 = not trim1
xp2 connect2 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 mult=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
xn2 connect2 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 mult=1 ad=0.12 as=0.12 pd=1.4 ps=1.4

* connect3 = nor(trim1, trim0)
xp3a p3 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 mult=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
xp3b connect3 trim0 p3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 mult=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
xn3a connect3 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 mult=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
xn3b connect3 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 mult=1 ad=0.12 as=0.12 pd=1.4 ps=1.4

* complements for the shorting switches
xpo1 open1 connect1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 mult=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
xno1 open1 connect1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 mult=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
xpo2 open2 connect2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 mult=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
xno2 open2 connect2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 mult=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
xpo3 open3 connect3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 mult=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
xno3 open3 connect3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 mult=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
.ends kf_trim
