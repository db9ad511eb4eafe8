.subckt tx_pad txp txn padp padn vdd vss
* the specification's pad at the transmitter's end, drawn as rx_pad: pad and esd capacitance, and the
* metal from the driver's slices to the pad
cpadp padp vss {200f*cscale} $ pad and esd, the budget's 200 ff
cpadn padn vss {200f*cscale}
rpadp txp padp {1*rscale} $ driver to pad metal: 10 ohm x rscale in each slice's share, which tx_replica's legs carry too
rpadn txn padn {1*rscale}
.ends
