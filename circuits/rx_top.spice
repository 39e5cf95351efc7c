* rx_top
.subckt rx_top vdd vss en rst_n tm track cable rxd rxc valid pass err0 err1 err2 err3
+ cfg0 cfg1 cfg2 cfg3 cfg4 cfg5 cfg6 cfg7 cfg8 cfg9 cfg10 cfg11 cfg12 cfg13 cfg14 cfg15
+ cfg16 cfg17 cfg18 cfg19 cfg20 cfg21 cfg22 cfg23 cfg24 cfg25 cfg26 cfg27 cfg28 cfg29 cfg30 cfg31
+ cfg32 cfg33 cfg34 cfg35 cfg36 cfg37 cfg38 cfg39 cfg40 cfg41 cfg42 cfg43 cfg44 cfg45 cfg46 cfg47
+ cfg48 cfg49 cfg50 cfg51 cfg52 cfg53 cfg54 cfg55 cfg56 cfg57 cfg58 cfg59 cfg60 cfg61 cfg62 cfg63

* analog front end
xafe vdd vss en track cable rxd rxc rxd_late line_idle rx_afe

* logic inputs, read at half the supply so that no input is ever unknown
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
abridge_in [rxc rxd_late rst_n en tm line_idle] [d_rxc d_rxd d_rst_n d_en d_tm d_line_idle] logic_in

* synthesised logic in Icarus, fed the delayed copy of rxd
* The d_cosim model logic_vvp is defined in each deck, not here. ngspice takes sim_args literally,
* with no $ROOT, and only a deck's own lines get $ROOT expanded (by signoff or python/decode_bench.py).
alogic [d_rxc d_rxd d_rst_n d_en d_tm d_line_idle]
+ [
+ d_cfg0 d_cfg1 d_cfg2 d_cfg3 d_cfg4 d_cfg5 d_cfg6 d_cfg7 d_cfg8 d_cfg9 d_cfg10 d_cfg11 d_cfg12 d_cfg13 d_cfg14 d_cfg15
+ d_cfg16 d_cfg17 d_cfg18 d_cfg19 d_cfg20 d_cfg21 d_cfg22 d_cfg23 d_cfg24 d_cfg25 d_cfg26 d_cfg27 d_cfg28 d_cfg29 d_cfg30 d_cfg31
+ d_cfg32 d_cfg33 d_cfg34 d_cfg35 d_cfg36 d_cfg37 d_cfg38 d_cfg39 d_cfg40 d_cfg41 d_cfg42 d_cfg43 d_cfg44 d_cfg45 d_cfg46 d_cfg47
+ d_cfg48 d_cfg49 d_cfg50 d_cfg51 d_cfg52 d_cfg53 d_cfg54 d_cfg55 d_cfg56 d_cfg57 d_cfg58 d_cfg59 d_cfg60 d_cfg61 d_cfg62 d_cfg63
+ d_valid d_pass d_err0 d_err1 d_err2 d_err3
+ ] logic_vvp

* logic outputs
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
abridge_out [
+ d_cfg0 d_cfg1 d_cfg2 d_cfg3 d_cfg4 d_cfg5 d_cfg6 d_cfg7 d_cfg8 d_cfg9 d_cfg10 d_cfg11 d_cfg12 d_cfg13 d_cfg14 d_cfg15
+ d_cfg16 d_cfg17 d_cfg18 d_cfg19 d_cfg20 d_cfg21 d_cfg22 d_cfg23 d_cfg24 d_cfg25 d_cfg26 d_cfg27 d_cfg28 d_cfg29 d_cfg30 d_cfg31
+ d_cfg32 d_cfg33 d_cfg34 d_cfg35 d_cfg36 d_cfg37 d_cfg38 d_cfg39 d_cfg40 d_cfg41 d_cfg42 d_cfg43 d_cfg44 d_cfg45 d_cfg46 d_cfg47
+ d_cfg48 d_cfg49 d_cfg50 d_cfg51 d_cfg52 d_cfg53 d_cfg54 d_cfg55 d_cfg56 d_cfg57 d_cfg58 d_cfg59 d_cfg60 d_cfg61 d_cfg62 d_cfg63
+ d_valid d_pass d_err0 d_err1 d_err2 d_err3
+ ]
+ [
+ cfg0 cfg1 cfg2 cfg3 cfg4 cfg5 cfg6 cfg7 cfg8 cfg9 cfg10 cfg11 cfg12 cfg13 cfg14 cfg15
+ cfg16 cfg17 cfg18 cfg19 cfg20 cfg21 cfg22 cfg23 cfg24 cfg25 cfg26 cfg27 cfg28 cfg29 cfg30 cfg31
+ cfg32 cfg33 cfg34 cfg35 cfg36 cfg37 cfg38 cfg39 cfg40 cfg41 cfg42 cfg43 cfg44 cfg45 cfg46 cfg47
+ cfg48 cfg49 cfg50 cfg51 cfg52 cfg53 cfg54 cfg55 cfg56 cfg57 cfg58 cfg59 cfg60 cfg61 cfg62 cfg63
+ valid pass err0 err1 err2 err3
+ ] logic_out

* input pins of the logic, from the tt Liberty of sky130_fd_sc_hd
* rxc: 37 dfrtp_1 CLK and the and2 ahead of the dlclkp_4; rst_n: 65 dfrtp_1 RESET_B and three gates
cpin_rxc rxc vss 67.79f
cpin_rxd rxd_late vss 38.99f
cpin_rst rst_n vss 239.13f
cpin_en en vss 3.84f
cpin_tm tm vss 4.0f
cpin_line_idle line_idle vss 2.38f

* wire estimates
cw_rxc rxc vss 30f
cw_rxd rxd vss 5f
cw_late rxd_late vss 15f
.ends rx_top
