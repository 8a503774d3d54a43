* logic levels through 100 ohm with 1 ns edges
.param enable=1 asleep=0 replica=0 tone=1 wake_at=1u replica_at=1u
.param code0=0 code1=0 code2=0 code3=0 code4=0 code5=1 trim0=0 trim1=1
vvdd vdd 0 {vdd}
vvref vrefsource 0 {vref}
rvref vrefsource vref 1k
ven ensource 0 pwl 0 {vdd*(1-asleep)} {wake_at} {vdd*(1-asleep)} {wake_at+1n} {vdd*enable}
ren ensource en 100
vreplica replicasource 0 pwl 0 0 {replica_at} 0 {replica_at+1n} {vdd*replica}
rreplica replicasource repl_en 100
vcode0 code0source 0 {vdd*code0}
vcode1 code1source 0 {vdd*code1}
vcode2 code2source 0 {vdd*code2}
vcode3 code3source 0 {vdd*code3}
vcode4 code4source 0 {vdd*code4}
vcode5 code5source 0 {vdd*code5}
vtrim0 trim0source 0 {vdd*trim0}
vtrim1 trim1source 0 {vdd*trim1}
rcode0 code0source code0 100
rcode1 code1source code1 100
rcode2 code2source code2 100
rcode3 code3source code3 100
rcode4 code4source code4 100
rcode5 code5source code5 100
rtrim0 trim0source trim0 100
rtrim1 trim1source trim1 100

* input 200 mVpp differential around vcm through 1 kohm a side
* the follower is the driving stage's common-mode loop, outside the block
efollow common 0 vcm 0 1
vinp sourcep common dc 0 ac 0.5 sin(0 {0.05*tone} 200k)
vinn sourcen common dc 0 ac -0.5 sin(0 {-0.05*tone} 200k)
rinp sourcep inp 1k
rinn sourcen inn 1k

xtop vdd 0 vref en repl_en code0 code1 code2 code3 code4 code5 trim0 trim1 inp inn outp outn vcm repl_clk kf_top

* next stage input and a logic input on repl_clk
cloadp outp 0 0.2p
cloadn outn 0 0.2p
cclock repl_clk 0 5f
