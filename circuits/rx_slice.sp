.subckt rx_slice rxp rxn cip cin cqp cqn t0 t1 t2 t3 g0 g1
+ pi_t0 pi_t1 pi_t2 pi_t3 pi_t4 pi_t5 pi_t6 pi_t7 pi_t8 pi_t9 pi_t10 pi_t11 pi_t12 pi_t13 pi_t14 pi_t15
+ pi_si pi_sq en idle div_rst d0 d1 d2 d3 d4 d5 d6 d7 e0 e1 e2 e3 e4 e5 e6 e7 ck2 clk_ref
+ rext cal_en cmp vdd vss
* rxp rxn: pads; cip cin cqp cqn: the bench 8 ghz i and q clocks
* t0..t3: termination trim, t0 the lsb; g0 g1: ctle degeneration code, g0 the lsb
* pi_t0..pi_t15, pi_si, pi_sq: interpolator code, both cores
* en: bias enable; idle: clock buffers off, the k phases held low; div_rst: dividers and rank divide-by-2 held in reset
* d0..d7, e0..e7: data and edge words on ck2, d0 the earliest; clk_ref: 500 MHz, never gated
* rext: the off-chip calibration resistor's pad; cal_en: replica and comparator on; cmp: on clk_ref

* front end
xpad rxp rxn pi ni vdd vss rx_pad
xterm pi ni t0 t1 t2 t3 vcm vdd vss rx_term
xbias en vbn vbl vdd vss rx_bias
* the code switches the second stage alone: the first holds code 3, its branches off, so its
* load on the termination and its switches' bias do not follow the transmitter's common mode
* every tail sits on vbl: vbn's density leaves the first stage's tail short of saturation at
* (d) with a 0.50 v input common mode (design notes, tail headroom at (d))
xctle1 pi ni vbl vdd vdd a1p a1n vdd vss rx_ctle
xctle2 a1p a1n vbl g0 g1 a2p a2n vdd vss rx_ctle ntail=344 npair=320 degen=460
xpost a2p a2n vbl dp dn vdd vss rx_postamp

* interpolators: the q core's inputs turned by 90 degrees
xpii cip cin cqp cqn pi_t0 pi_t1 pi_t2 pi_t3 pi_t4 pi_t5 pi_t6 pi_t7 pi_t8 pi_t9 pi_t10 pi_t11
+ pi_t12 pi_t13 pi_t14 pi_t15 pi_si pi_sq vbl pip pin vdd vss clk_pi
xpiq cqp cqn cin cip pi_t0 pi_t1 pi_t2 pi_t3 pi_t4 pi_t5 pi_t6 pi_t7 pi_t8 pi_t9 pi_t10 pi_t11
+ pi_t12 pi_t13 pi_t14 pi_t15 pi_si pi_sq vbl pqp pqn vdd vss clk_pi

* dividers: the q divider leaves reset after the i divider
xbufi pip pin idle bip bin vdd vss clk_buf
xbufq pqp pqn idle bqp bqn vdd vss clk_buf
xdivi bip bin div_rst rsti ci0 ci90 ci180 ci270 vdd vss clk_div2
xdivq bqp bqn rsti rstq cq0 cq90 cq180 cq270 vdd vss clk_div2
xb4i ci0 ci90 ci180 ci270 idle ki0 ki90 ki180 ki270 vdd vss clk_buf4
xb4q cq0 cq90 cq180 cq270 idle kq0 kq90 kq180 kq270 vdd vss clk_buf4

* data and edge samplers, one ck2 from the data rank. Both ranks leave reset on rsti, the data
* divider's sync5, so that ki180 and kq180 rising as idle lets them go are not taken as ck4 edges;
* each rank counts from its divider's first k180 rise after that
xdmd dp dn ki0 ki90 ki180 ki270 qd0 qd1 qd2 qd3 vdd vss demux4
xdme dp dn kq0 kq90 kq180 kq270 qe0 qe1 qe2 qe3 vdd vss demux4
xrkd qd0 qd1 qd2 qd3 ki180 rsti ck2 ck2 d0 d1 d2 d3 d4 d5 d6 d7 vdd vss rank2
xrke qe0 qe1 qe2 qe3 kq180 rsti ck2 ck2e e0 e1 e2 e3 e4 e5 e6 e7 vdd vss rank2
xref cip cin clk_ref vdd vss clk_refdiv

* termination calibration
xrep rext vcm t0 t1 t2 t3 cal_en vbn vrep vtrip vdd vss term_replica
xcmp vtrip vrep clk_ref cal_en cmp vdd vss cal_cmp

* wire loads
cw_pi pi vss {cwire}
cw_ni ni vss {cwire}
cw_vcm vcm vss {cwire}
cw_vrep vrep vss {cwire}
cw_vtrip vtrip vss {cwire}
cw_vbn vbn vss {cwire}
cw_vbl vbl vss {cwire}
cw_a1p a1p vss {cwire}
cw_a1n a1n vss {cwire}
cw_a2p a2p vss {cwire}
cw_a2n a2n vss {cwire}
cw_dp dp vss {cwire}
cw_dn dn vss {cwire}
cw_pip pip vss {cwire}
cw_pin pin vss {cwire}
cw_pqp pqp vss {cwire}
cw_pqn pqn vss {cwire}
cw_bip bip vss {cwire}
cw_bin bin vss {cwire}
cw_bqp bqp vss {cwire}
cw_bqn bqn vss {cwire}
cw_rsti rsti vss {cwire}
cw_rstq rstq vss {cwire}
cw_ci0 ci0 vss {cwire}
cw_ci90 ci90 vss {cwire}
cw_ci180 ci180 vss {cwire}
cw_ci270 ci270 vss {cwire}
cw_cq0 cq0 vss {cwire}
cw_cq90 cq90 vss {cwire}
cw_cq180 cq180 vss {cwire}
cw_cq270 cq270 vss {cwire}
cw_ki0 ki0 vss {cwire}
cw_ki90 ki90 vss {cwire}
cw_ki180 ki180 vss {cwire}
cw_ki270 ki270 vss {cwire}
cw_kq0 kq0 vss {cwire}
cw_kq90 kq90 vss {cwire}
cw_kq180 kq180 vss {cwire}
cw_kq270 kq270 vss {cwire}
cw_qd0 qd0 vss {cwire}
cw_qd1 qd1 vss {cwire}
cw_qd2 qd2 vss {cwire}
cw_qd3 qd3 vss {cwire}
cw_qe0 qe0 vss {cwire}
cw_qe1 qe1 vss {cwire}
cw_qe2 qe2 vss {cwire}
cw_qe3 qe3 vss {cwire}
cw_ck2e ck2e vss {cwire}
.ends
