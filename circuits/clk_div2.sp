.subckt clk_div2 ckp ckn rst rsto c0 c90 c180 c270 vdd vss
* rst asserts at once and is let go through sync1..sync6, one 8 ghz half-cycle each; the core
* is freed on a ckn edge, so c0 first rises on a ckp edge. rsto leaves sync5 on a ckp edge and
* the next divider's sync1 takes it on its own ckp 31.25 ps later, with 9.6 ps to spare at ss and
* 60.4 ps on the early side (benches/demux.py divider at ss, with both ranks' resets on rsto;
* before they hung there and the latches' loads were gated: 25.8 ps, and 49.6 ps early at ss and
* ff; ff not rerun); that core starts 4.5 ui after this one: 0.5 ui on c0's 4 ui period
* (data_edge_gap_ui in the lane).
* div_latch: cml_latch with its q-side load off in reset, so a held divider draws nothing
xsync1 vdd vss ckp ckn rst s1 s1b vdd vss div_latch nin=2 nx=2 nl=1 nt=2 nh=2 nr=2 ; smallest latch: passes one level change; d held high
xsync2 s1 s1b ckn ckp rst s2 s2b vdd vss div_latch nin=2 nx=2 nl=1 nt=2 nh=2 nr=2 ; as xsync1
xsync3 s2 s2b ckp ckn rst s3 s3b vdd vss div_latch nin=2 nx=2 nl=1 nt=2 nh=2 nr=2 ; as xsync1
xsync4 s3 s3b ckn ckp rst s4 s4b vdd vss div_latch nin=2 nx=2 nl=1 nt=2 nh=2 nr=2 ; as xsync1
xsync5 s4 s4b ckp ckn rst s5 rsto vdd vss div_latch nin=2 nx=2 nl=1 nt=2 nh=2 nr=2 ; as xsync1
xsync6 s5 rsto ckn ckp rst s6 hold vdd vss div_latch nin=2 nx=2 nl=1 nt=2 nh=2 nr=2 ; as xsync1
xcore0 c270 c90 ckp ckn hold c0 c180 vdd vss div_latch nin=4 nx=4 nl=2 nt=6 nh=6 nr=4 ; 8 ghz toggle, clk-q 6.9 ps (delay_tt.csv); 4-fin reset beats the pair
xcore90 c0 c180 ckn ckp hold c90 c270 vdd vss div_latch nin=4 nx=4 nl=2 nt=6 nh=6 nr=4 ; as xcore0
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
