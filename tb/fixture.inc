* logic levels through 100 ohm with 1 ns edges
.param enable=1 asleep=0 replica=0 tone=1 wake_at=1u replica_at=1u search=0
.param code0=0 code1=0 code2=0 code3=0 code4=0 code5=1 trim0=0 trim1=1
vvdd vdd 0 {vdd}
vvref vrefsource 0 {vref}
rvref vrefsource vref 1k
ven ensource 0 pwl 0 {vdd*(1-asleep)} {wake_at} {vdd*(1-asleep)} {wake_at+1n} {vdd*enable}
ren ensource en 100

* with search set, the search logic's bridges drive the logic nodes and these sources rest at zero
* otherwise the logic nodes rest at ground
vreplica replicasource replicalogic pwl 0 0 {replica_at} 0 {replica_at+1n} {vdd*replica*(1-search)}
vcode0 code0source code0logic {vdd*code0*(1-search)}
vcode1 code1source code1logic {vdd*code1*(1-search)}
vcode2 code2source code2logic {vdd*code2*(1-search)}
vcode3 code3source code3logic {vdd*code3*(1-search)}
vcode4 code4source code4logic {vdd*code4*(1-search)}
vcode5 code5source code5logic {vdd*code5*(1-search)}
vtrim0 trim0source trim0logic {vdd*trim0*(1-search)}
vtrim1 trim1source trim1logic {vdd*trim1*(1-search)}
rreplicalogic replicalogic 0 {1+1g*search}
rcode0logic code0logic 0 {1+1g*search}
rcode1logic code1logic 0 {1+1g*search}
rcode2logic code2logic 0 {1+1g*search}
rcode3logic code3logic 0 {1+1g*search}
rcode4logic code4logic 0 {1+1g*search}
rcode5logic code5logic 0 {1+1g*search}
rtrim0logic trim0logic 0 {1+1g*search}
rtrim1logic trim1logic 0 {1+1g*search}
rreplica replicasource repl_en 100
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
