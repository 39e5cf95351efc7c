* rx_top
.subckt rx_top vdd vss en rst_n tm cable rxd rxc valid pass err0 err1 err2 err3
+ cfg0 cfg1 cfg2 cfg3 cfg4 cfg5 cfg6 cfg7 cfg8 cfg9 cfg10 cfg11 cfg12 cfg13 cfg14 cfg15 cfg16 cfg17 cfg18 cfg19 cfg20 cfg21 cfg22 cfg23 cfg24 cfg25 cfg26 cfg27 cfg28 cfg29 cfg30 cfg31 cfg32 cfg33 cfg34 cfg35 cfg36 cfg37 cfg38 cfg39 cfg40 cfg41 cfg42 cfg43 cfg44 cfg45 cfg46 cfg47 cfg48 cfg49 cfg50 cfg51 cfg52 cfg53 cfg54 cfg55 cfg56 cfg57 cfg58 cfg59 cfg60 cfg61 cfg62 cfg63 

* analog front end
xafe vdd vss en cable rxd rxc rxd_late rx_afe

* synthesised logic, fed the delayed copy of rxd
xlogic vdd vss rxc rxd_late rst_n en tm
+ cfg0 cfg1 cfg2 cfg3 cfg4 cfg5 cfg6 cfg7 cfg8 cfg9 cfg10 cfg11 cfg12 cfg13 cfg14 cfg15 cfg16 cfg17 cfg18 cfg19 cfg20 cfg21 cfg22 cfg23 cfg24 cfg25 cfg26 cfg27 cfg28 cfg29 cfg30 cfg31 cfg32 cfg33 cfg34 cfg35 cfg36 cfg37 cfg38 cfg39 cfg40 cfg41 cfg42 cfg43 cfg44 cfg45 cfg46 cfg47 cfg48 cfg49 cfg50 cfg51 cfg52 cfg53 cfg54 cfg55 cfg56 cfg57 cfg58 cfg59 cfg60 cfg61 cfg62 cfg63 
+ valid pass err0 err1 err2 err3 rx_logic

* wire estimates
cw_rxc rxc vss 30f
cw_rxd rxd vss 5f
cw_late rxd_late vss 15f
.ends rx_top
