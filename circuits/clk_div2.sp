.subckt clk_div2 ckp ckn rst rsto c0 c90 c180 c270 vdd vss
xsync1 vdd vss ckp ckn rst s1 s1b vdd vss cml_latch nin=2 nx=2 nl=1 nt=2 nh=2 nr=2
xsync2 s1 s1b ckn ckp rst s2 s2b vdd vss cml_latch nin=2 nx=2 nl=1 nt=2 nh=2 nr=2
xsync3 s2 s2b ckp ckn rst s3 s3b vdd vss cml_latch nin=2 nx=2 nl=1 nt=2 nh=2 nr=2
xsync4 s3 s3b ckn ckp rst s4 s4b vdd vss cml_latch nin=2 nx=2 nl=1 nt=2 nh=2 nr=2
xsync5 s4 s4b ckp ckn rst s5 rsto vdd vss cml_latch nin=2 nx=2 nl=1 nt=2 nh=2 nr=2
xsync6 s5 rsto ckn ckp rst s6 hold vdd vss cml_latch nin=2 nx=2 nl=1 nt=2 nh=2 nr=2
xcore0 c270 c90 ckp ckn hold c0 c180 vdd vss cml_latch nin=4 nx=4 nl=2 nt=6 nh=6 nr=4
xcore90 c0 c180 ckn ckp hold c90 c270 vdd vss cml_latch nin=4 nx=4 nl=2 nt=6 nh=6 nr=4
cw_s1 s1 vss {cwire}
cw_s1b s1b vss {cwire}
cw_s2 s2 vss {cwire}
cw_s2b s2b vss {cwire}
cw_s3 s3 vss {cwire}
cw_s3b s3b vss {cwire}
cw_s4 s4 vss {cwire}
cw_s4b s4b vss {cwire}
cw_s5 s5 vss {cwire}
cw_s6 s6 vss {cwire}
cw_hold hold vss {cwire}
.ends
