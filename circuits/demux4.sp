.subckt demux4 d db k0 k90 k180 k270 q0 q1 q2 q3 vdd vss
* upper 1:2 on k0/k180 samples q1 (k0 falling) and q3 (k180 falling); lower 1:2 on k90/k270
* samples q0 (k270 falling) and q2 (k90 falling); all four q change together after k0 rises
xm0 d db k270 k90 vss m0 m0b vdd vss cml_latch ; sampler: the defaults, 64-fin pair
xs0 m0 m0b k90 k270 vss s0 s0b vdd vss cml_latch nin=4 nx=4 nl=2 nt=4 nh=4 ; slave: 4-fin pair, 2-fin loads, clk-q 6.9 ps (delay_tt.csv)
xa0 s0 s0b k270 k90 vss a0 a0b vdd vss cml_latch nin=4 nx=4 nl=2 nt=4 nh=4 ; lower pair's own aligner, as xs0
xld0 a0 a0b k0 k180 vss q0 q0b vdd vss cml_latch nin=4 nx=4 nl=2 nt=6 nh=6 ; ld0: 6-fin switches, against the slave's 4, pull q low for the rank's cmos input: 0.14 to 0.16 V at the end of track, 0.16 to 0.22 V in hold (demux bench chain, tt/ss/ff, schematic)
xm1 d db k0 k180 vss m1 m1b vdd vss cml_latch ; as xm0
xs1 m1 m1b k180 k0 vss s1 s1b vdd vss cml_latch nin=4 nx=4 nl=2 nt=4 nh=4 ; as xs0
xld1 s1 s1b k0 k180 vss q1 q1b vdd vss cml_latch nin=4 nx=4 nl=2 nt=6 nh=6 ; ld1, as xld0
xm2 d db k90 k270 vss m2 m2b vdd vss cml_latch ; as xm0
xs2 m2 m2b k270 k90 vss s2 s2b vdd vss cml_latch nin=4 nx=4 nl=2 nt=4 nh=4 ; as xs0
xld2 s2 s2b k0 k180 vss q2 q2b vdd vss cml_latch nin=4 nx=4 nl=2 nt=6 nh=6 ; ld2, as xld0
xm3 d db k180 k0 vss m3 m3b vdd vss cml_latch ; as xm0
xs3 m3 m3b k0 k180 vss q3 q3b vdd vss cml_latch nin=4 nx=4 nl=2 nt=6 nh=6 ; slave and output, as xld0
cw_m0 m0 vss {cwire}
cw_m0b m0b vss {cwire}
cw_s0 s0 vss {cwire}
cw_s0b s0b vss {cwire}
cw_a0 a0 vss {cwire}
cw_a0b a0b vss {cwire}
cw_m1 m1 vss {cwire}
cw_m1b m1b vss {cwire}
cw_s1 s1 vss {cwire}
cw_s1b s1b vss {cwire}
cw_m2 m2 vss {cwire}
cw_m2b m2b vss {cwire}
cw_s2 s2 vss {cwire}
cw_s2b s2b vss {cwire}
cw_m3 m3 vss {cwire}
cw_m3b m3b vss {cwire}
cw_q0b q0b vss {cwire+0.12f*cscale} ; wire and the rank2 input gate that q0 drives
cw_q1b q1b vss {cwire+0.12f*cscale}
cw_q2b q2b vss {cwire+0.12f*cscale}
cw_q3b q3b vss {cwire+0.12f*cscale}
.ends
