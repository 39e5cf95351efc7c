* Output loads of rx_top

* rxd and rxc each drive a kit inverter. The logic's outputs come from dac_bridges, which no load
* can slow, so each carries the input capacitance of a kit inverter from the tt Liberty (inv_1 pin A,
* 2.3 fF). Sixty-eight inverters on ideal drivers had doubled the cost of every time point.
.subckt rx_top_loads vdd vss rxd rxc valid pass err0 err1 err2 err3
+ cfg0 cfg1 cfg2 cfg3 cfg4 cfg5 cfg6 cfg7 cfg8 cfg9 cfg10 cfg11 cfg12 cfg13 cfg14 cfg15 cfg16 cfg17 cfg18 cfg19 cfg20 cfg21 cfg22 cfg23 cfg24 cfg25 cfg26 cfg27 cfg28 cfg29 cfg30 cfg31 cfg32 cfg33 cfg34 cfg35 cfg36 cfg37 cfg38 cfg39 cfg40 cfg41 cfg42 cfg43 cfg44 cfg45 cfg46 cfg47 cfg48 cfg49 cfg50 cfg51 cfg52 cfg53 cfg54 cfg55 cfg56 cfg57 cfg58 cfg59 cfg60 cfg61 cfg62 cfg63 
xrxd rxd vss vss vdd vdd rxd_b sky130_fd_sc_hd__inv_1
xrxc rxc vss vss vdd vdd rxc_b sky130_fd_sc_hd__inv_1
cvalid valid vss 2.3f
cpass pass vss 2.3f
cerr0 err0 vss 2.3f
cerr1 err1 vss 2.3f
cerr2 err2 vss 2.3f
cerr3 err3 vss 2.3f
ccfg0 cfg0 vss 2.3f
ccfg1 cfg1 vss 2.3f
ccfg2 cfg2 vss 2.3f
ccfg3 cfg3 vss 2.3f
ccfg4 cfg4 vss 2.3f
ccfg5 cfg5 vss 2.3f
ccfg6 cfg6 vss 2.3f
ccfg7 cfg7 vss 2.3f
ccfg8 cfg8 vss 2.3f
ccfg9 cfg9 vss 2.3f
ccfg10 cfg10 vss 2.3f
ccfg11 cfg11 vss 2.3f
ccfg12 cfg12 vss 2.3f
ccfg13 cfg13 vss 2.3f
ccfg14 cfg14 vss 2.3f
ccfg15 cfg15 vss 2.3f
ccfg16 cfg16 vss 2.3f
ccfg17 cfg17 vss 2.3f
ccfg18 cfg18 vss 2.3f
ccfg19 cfg19 vss 2.3f
ccfg20 cfg20 vss 2.3f
ccfg21 cfg21 vss 2.3f
ccfg22 cfg22 vss 2.3f
ccfg23 cfg23 vss 2.3f
ccfg24 cfg24 vss 2.3f
ccfg25 cfg25 vss 2.3f
ccfg26 cfg26 vss 2.3f
ccfg27 cfg27 vss 2.3f
ccfg28 cfg28 vss 2.3f
ccfg29 cfg29 vss 2.3f
ccfg30 cfg30 vss 2.3f
ccfg31 cfg31 vss 2.3f
ccfg32 cfg32 vss 2.3f
ccfg33 cfg33 vss 2.3f
ccfg34 cfg34 vss 2.3f
ccfg35 cfg35 vss 2.3f
ccfg36 cfg36 vss 2.3f
ccfg37 cfg37 vss 2.3f
ccfg38 cfg38 vss 2.3f
ccfg39 cfg39 vss 2.3f
ccfg40 cfg40 vss 2.3f
ccfg41 cfg41 vss 2.3f
ccfg42 cfg42 vss 2.3f
ccfg43 cfg43 vss 2.3f
ccfg44 cfg44 vss 2.3f
ccfg45 cfg45 vss 2.3f
ccfg46 cfg46 vss 2.3f
ccfg47 cfg47 vss 2.3f
ccfg48 cfg48 vss 2.3f
ccfg49 cfg49 vss 2.3f
ccfg50 cfg50 vss 2.3f
ccfg51 cfg51 vss 2.3f
ccfg52 cfg52 vss 2.3f
ccfg53 cfg53 vss 2.3f
ccfg54 cfg54 vss 2.3f
ccfg55 cfg55 vss 2.3f
ccfg56 cfg56 vss 2.3f
ccfg57 cfg57 vss 2.3f
ccfg58 cfg58 vss 2.3f
ccfg59 cfg59 vss 2.3f
ccfg60 cfg60 vss 2.3f
ccfg61 cfg61 vss 2.3f
ccfg62 cfg62 vss 2.3f
ccfg63 cfg63 vss 2.3f
.ends rx_top_loads

* Output loads of the logic on kit cells: one kit inverter on every digital output
.subckt rx_logic_loads vdd vss rxd rxc valid pass err0 err1 err2 err3
+ cfg0 cfg1 cfg2 cfg3 cfg4 cfg5 cfg6 cfg7 cfg8 cfg9 cfg10 cfg11 cfg12 cfg13 cfg14 cfg15 cfg16 cfg17 cfg18 cfg19 cfg20 cfg21 cfg22 cfg23 cfg24 cfg25 cfg26 cfg27 cfg28 cfg29 cfg30 cfg31 cfg32 cfg33 cfg34 cfg35 cfg36 cfg37 cfg38 cfg39 cfg40 cfg41 cfg42 cfg43 cfg44 cfg45 cfg46 cfg47 cfg48 cfg49 cfg50 cfg51 cfg52 cfg53 cfg54 cfg55 cfg56 cfg57 cfg58 cfg59 cfg60 cfg61 cfg62 cfg63 
xrxd rxd vss vss vdd vdd rxd_b sky130_fd_sc_hd__inv_1
xrxc rxc vss vss vdd vdd rxc_b sky130_fd_sc_hd__inv_1
xvalid valid vss vss vdd vdd valid_b sky130_fd_sc_hd__inv_1
xpass pass vss vss vdd vdd pass_b sky130_fd_sc_hd__inv_1
xerr0 err0 vss vss vdd vdd err0_b sky130_fd_sc_hd__inv_1
xerr1 err1 vss vss vdd vdd err1_b sky130_fd_sc_hd__inv_1
xerr2 err2 vss vss vdd vdd err2_b sky130_fd_sc_hd__inv_1
xerr3 err3 vss vss vdd vdd err3_b sky130_fd_sc_hd__inv_1
xcfg0 cfg0 vss vss vdd vdd cfg0_b sky130_fd_sc_hd__inv_1
xcfg1 cfg1 vss vss vdd vdd cfg1_b sky130_fd_sc_hd__inv_1
xcfg2 cfg2 vss vss vdd vdd cfg2_b sky130_fd_sc_hd__inv_1
xcfg3 cfg3 vss vss vdd vdd cfg3_b sky130_fd_sc_hd__inv_1
xcfg4 cfg4 vss vss vdd vdd cfg4_b sky130_fd_sc_hd__inv_1
xcfg5 cfg5 vss vss vdd vdd cfg5_b sky130_fd_sc_hd__inv_1
xcfg6 cfg6 vss vss vdd vdd cfg6_b sky130_fd_sc_hd__inv_1
xcfg7 cfg7 vss vss vdd vdd cfg7_b sky130_fd_sc_hd__inv_1
xcfg8 cfg8 vss vss vdd vdd cfg8_b sky130_fd_sc_hd__inv_1
xcfg9 cfg9 vss vss vdd vdd cfg9_b sky130_fd_sc_hd__inv_1
xcfg10 cfg10 vss vss vdd vdd cfg10_b sky130_fd_sc_hd__inv_1
xcfg11 cfg11 vss vss vdd vdd cfg11_b sky130_fd_sc_hd__inv_1
xcfg12 cfg12 vss vss vdd vdd cfg12_b sky130_fd_sc_hd__inv_1
xcfg13 cfg13 vss vss vdd vdd cfg13_b sky130_fd_sc_hd__inv_1
xcfg14 cfg14 vss vss vdd vdd cfg14_b sky130_fd_sc_hd__inv_1
xcfg15 cfg15 vss vss vdd vdd cfg15_b sky130_fd_sc_hd__inv_1
xcfg16 cfg16 vss vss vdd vdd cfg16_b sky130_fd_sc_hd__inv_1
xcfg17 cfg17 vss vss vdd vdd cfg17_b sky130_fd_sc_hd__inv_1
xcfg18 cfg18 vss vss vdd vdd cfg18_b sky130_fd_sc_hd__inv_1
xcfg19 cfg19 vss vss vdd vdd cfg19_b sky130_fd_sc_hd__inv_1
xcfg20 cfg20 vss vss vdd vdd cfg20_b sky130_fd_sc_hd__inv_1
xcfg21 cfg21 vss vss vdd vdd cfg21_b sky130_fd_sc_hd__inv_1
xcfg22 cfg22 vss vss vdd vdd cfg22_b sky130_fd_sc_hd__inv_1
xcfg23 cfg23 vss vss vdd vdd cfg23_b sky130_fd_sc_hd__inv_1
xcfg24 cfg24 vss vss vdd vdd cfg24_b sky130_fd_sc_hd__inv_1
xcfg25 cfg25 vss vss vdd vdd cfg25_b sky130_fd_sc_hd__inv_1
xcfg26 cfg26 vss vss vdd vdd cfg26_b sky130_fd_sc_hd__inv_1
xcfg27 cfg27 vss vss vdd vdd cfg27_b sky130_fd_sc_hd__inv_1
xcfg28 cfg28 vss vss vdd vdd cfg28_b sky130_fd_sc_hd__inv_1
xcfg29 cfg29 vss vss vdd vdd cfg29_b sky130_fd_sc_hd__inv_1
xcfg30 cfg30 vss vss vdd vdd cfg30_b sky130_fd_sc_hd__inv_1
xcfg31 cfg31 vss vss vdd vdd cfg31_b sky130_fd_sc_hd__inv_1
xcfg32 cfg32 vss vss vdd vdd cfg32_b sky130_fd_sc_hd__inv_1
xcfg33 cfg33 vss vss vdd vdd cfg33_b sky130_fd_sc_hd__inv_1
xcfg34 cfg34 vss vss vdd vdd cfg34_b sky130_fd_sc_hd__inv_1
xcfg35 cfg35 vss vss vdd vdd cfg35_b sky130_fd_sc_hd__inv_1
xcfg36 cfg36 vss vss vdd vdd cfg36_b sky130_fd_sc_hd__inv_1
xcfg37 cfg37 vss vss vdd vdd cfg37_b sky130_fd_sc_hd__inv_1
xcfg38 cfg38 vss vss vdd vdd cfg38_b sky130_fd_sc_hd__inv_1
xcfg39 cfg39 vss vss vdd vdd cfg39_b sky130_fd_sc_hd__inv_1
xcfg40 cfg40 vss vss vdd vdd cfg40_b sky130_fd_sc_hd__inv_1
xcfg41 cfg41 vss vss vdd vdd cfg41_b sky130_fd_sc_hd__inv_1
xcfg42 cfg42 vss vss vdd vdd cfg42_b sky130_fd_sc_hd__inv_1
xcfg43 cfg43 vss vss vdd vdd cfg43_b sky130_fd_sc_hd__inv_1
xcfg44 cfg44 vss vss vdd vdd cfg44_b sky130_fd_sc_hd__inv_1
xcfg45 cfg45 vss vss vdd vdd cfg45_b sky130_fd_sc_hd__inv_1
xcfg46 cfg46 vss vss vdd vdd cfg46_b sky130_fd_sc_hd__inv_1
xcfg47 cfg47 vss vss vdd vdd cfg47_b sky130_fd_sc_hd__inv_1
xcfg48 cfg48 vss vss vdd vdd cfg48_b sky130_fd_sc_hd__inv_1
xcfg49 cfg49 vss vss vdd vdd cfg49_b sky130_fd_sc_hd__inv_1
xcfg50 cfg50 vss vss vdd vdd cfg50_b sky130_fd_sc_hd__inv_1
xcfg51 cfg51 vss vss vdd vdd cfg51_b sky130_fd_sc_hd__inv_1
xcfg52 cfg52 vss vss vdd vdd cfg52_b sky130_fd_sc_hd__inv_1
xcfg53 cfg53 vss vss vdd vdd cfg53_b sky130_fd_sc_hd__inv_1
xcfg54 cfg54 vss vss vdd vdd cfg54_b sky130_fd_sc_hd__inv_1
xcfg55 cfg55 vss vss vdd vdd cfg55_b sky130_fd_sc_hd__inv_1
xcfg56 cfg56 vss vss vdd vdd cfg56_b sky130_fd_sc_hd__inv_1
xcfg57 cfg57 vss vss vdd vdd cfg57_b sky130_fd_sc_hd__inv_1
xcfg58 cfg58 vss vss vdd vdd cfg58_b sky130_fd_sc_hd__inv_1
xcfg59 cfg59 vss vss vdd vdd cfg59_b sky130_fd_sc_hd__inv_1
xcfg60 cfg60 vss vss vdd vdd cfg60_b sky130_fd_sc_hd__inv_1
xcfg61 cfg61 vss vss vdd vdd cfg61_b sky130_fd_sc_hd__inv_1
xcfg62 cfg62 vss vss vdd vdd cfg62_b sky130_fd_sc_hd__inv_1
xcfg63 cfg63 vss vss vdd vdd cfg63_b sky130_fd_sc_hd__inv_1
.ends rx_logic_loads
