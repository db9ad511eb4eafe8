.subckt rx_pad p n pi ni vdd vss
cpadp p vss {200f*cscale} $ pad and esd, the budget's 200 ff
cpadn n vss {200f*cscale}
rpadp p pi {1*rscale} $ pad to termination metal
rpadn n ni {1*rscale}
.ends
