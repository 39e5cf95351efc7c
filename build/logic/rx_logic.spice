* rx_logic, written by scripts/logic_to_spice.py from rx_logic.json; do not edit
.subckt rx_logic vdd vss rxc rxd rst_n en tm cfg0 cfg1 cfg2 cfg3 cfg4 cfg5 cfg6 cfg7 cfg8 cfg9 cfg10 cfg11 cfg12 cfg13 cfg14 cfg15 cfg16 cfg17 cfg18 cfg19 cfg20 cfg21 cfg22 cfg23 cfg24 cfg25 cfg26 cfg27 cfg28 cfg29 cfg30 cfg31 cfg32 cfg33 cfg34 cfg35 cfg36 cfg37 cfg38 cfg39 cfg40 cfg41 cfg42 cfg43 cfg44 cfg45 cfg46 cfg47 cfg48 cfg49 cfg50 cfg51 cfg52 cfg53 cfg54 cfg55 cfg56 cfg57 cfg58 cfg59 cfg60 cfg61 cfg62 cfg63 valid pass err0 err1 err2 err3
x0 n77 vss vss vdd vdd n78 sky130_fd_sc_hd__clkinv_1
x1 n79 vss vss vdd vdd n80 sky130_fd_sc_hd__clkinv_1
x2 err2 vss vss vdd vdd n81 sky130_fd_sc_hd__clkinv_1
x3 n82 vss vss vdd vdd n83 sky130_fd_sc_hd__clkinv_1
x4 pass vss vss vdd vdd n84 sky130_fd_sc_hd__clkinv_1
x5 n85 n86 vss vss vdd vdd n87 sky130_fd_sc_hd__nand2_1
x6 n88 n89 n90 n91 vss vss vdd vdd n92 sky130_fd_sc_hd__nand4_1
x7 n93 n87 n92 n78 vss vss vdd vdd n94 sky130_fd_sc_hd__o31ai_1
x8 rst_n en vss vss vdd vdd n95 sky130_fd_sc_hd__nand2_1
x9 tm n95 vss vss vdd vdd n96 sky130_fd_sc_hd__nor2_1
x10 n97 n98 n99 vss vss vdd vdd n100 sky130_fd_sc_hd__and3_1
x11 n97 n98 n99 n101 vss vss vdd vdd n102 sky130_fd_sc_hd__and4_1
x12 n103 n102 vss vss vdd vdd n104 sky130_fd_sc_hd__and2_0
x13 n79 n105 n104 vss vss vdd vdd n106 sky130_fd_sc_hd__and3_1
x14 rxd n107 n79 vss vss vdd vdd n108 sky130_fd_sc_hd__a21oi_1
x15 n106 n108 vss vss vdd vdd n109 sky130_fd_sc_hd__nor2_1
x16 rst_n en tm vss vss vdd vdd n110 sky130_fd_sc_hd__and3_1
x17 n103 n105 n102 n80 vss vss vdd vdd n111 sky130_fd_sc_hd__a31oi_1
x18 n112 n113 n114 vss vss vdd vdd n115 sky130_fd_sc_hd__nand3_1
x19 rxd n79 n115 vss vss vdd vdd n116 sky130_fd_sc_hd__nor3_1
x20 n111 n116 n112 vss vss vdd vdd n117 sky130_fd_sc_hd__o21ai_0
x21 n112 n113 rxd n79 vss vss vdd vdd n118 sky130_fd_sc_hd__a211oi_1
x22 n112 n113 n118 vss vss vdd vdd n119 sky130_fd_sc_hd__o21ai_0
x23 n117 n119 vss vss vdd vdd n120 sky130_fd_sc_hd__nand2_1
x24 n111 n116 n113 vss vss vdd vdd n121 sky130_fd_sc_hd__o21ai_0
x25 rxd n79 n113 n121 vss vss vdd vdd n122 sky130_fd_sc_hd__o31ai_1
x26 n103 n102 vss vss vdd vdd n123 sky130_fd_sc_hd__nor2_1
x27 n103 n108 vss vss vdd vdd n124 sky130_fd_sc_hd__nand2_1
x28 n80 n104 n123 n124 vss vss vdd vdd n125 sky130_fd_sc_hd__o31ai_1
x29 n101 n100 vss vss vdd vdd n126 sky130_fd_sc_hd__nor2_1
x30 n101 n108 vss vss vdd vdd n127 sky130_fd_sc_hd__nand2_1
x31 n80 n102 n126 n127 vss vss vdd vdd n128 sky130_fd_sc_hd__o31ai_1
x32 n97 n98 n99 vss vss vdd vdd n129 sky130_fd_sc_hd__a21oi_1
x33 n99 n108 vss vss vdd vdd n130 sky130_fd_sc_hd__nand2_1
x34 n80 n100 n129 n130 vss vss vdd vdd n131 sky130_fd_sc_hd__o31ai_1
x35 n97 n108 vss vss vdd vdd n132 sky130_fd_sc_hd__nand2_1
x36 n97 n98 vss vss vdd vdd n133 sky130_fd_sc_hd__xnor2_1
x37 n80 n133 n132 vss vss vdd vdd n134 sky130_fd_sc_hd__o21ai_0
x38 n98 n108 vss vss vdd vdd n135 sky130_fd_sc_hd__nand2_1
x39 n98 n80 n135 vss vss vdd vdd n136 sky130_fd_sc_hd__o21ai_0
x40 n137 n138 n82 vss vss vdd vdd n139 sky130_fd_sc_hd__nor3_1
x41 n137 n138 rxd n82 vss vss vdd vdd n140 sky130_fd_sc_hd__or4_1
x42 n77 n88 vss vss vdd vdd n141 sky130_fd_sc_hd__nor2_1
x43 n142 n140 n141 vss vss vdd vdd n143 sky130_fd_sc_hd__nand3_1
x44 n137 n138 vss vss vdd vdd n144 sky130_fd_sc_hd__nand2_1
x45 rxd n144 n143 vss vss vdd vdd n145 sky130_fd_sc_hd__a21oi_1
x46 n137 n142 n141 n138 vss vss vdd vdd n146 sky130_fd_sc_hd__a31oi_1
x47 n145 n146 vss vss vdd vdd n147 sky130_fd_sc_hd__nor2_1
x48 n137 rxd vss vss vdd vdd n148 sky130_fd_sc_hd__nand2b_1
x49 n137 n143 vss vss vdd vdd n149 sky130_fd_sc_hd__nand2_1
x50 n143 n148 n149 vss vss vdd vdd n150 sky130_fd_sc_hd__o21ai_0
x51 err0 err1 vss vss vdd vdd n151 sky130_fd_sc_hd__nand2_1
x52 err0 err1 err2 err3 vss vss vdd vdd n152 sky130_fd_sc_hd__nand4_1
x53 n153 n154 vss vss vdd vdd n155 sky130_fd_sc_hd__xnor2_1
x54 rxd n155 vss vss vdd vdd n156 sky130_fd_sc_hd__xnor2_1
x55 n77 n88 vss vss vdd vdd n157 sky130_fd_sc_hd__nor2b_1
x56 n77 n88 vss vss vdd vdd n158 sky130_fd_sc_hd__nand2b_1
x57 n152 n156 n157 vss vss vdd vdd n159 sky130_fd_sc_hd__nand3_1
x58 n151 n152 n156 n157 vss vss vdd vdd n160 sky130_fd_sc_hd__nand4b_1
x59 err2 n160 vss vss vdd vdd n161 sky130_fd_sc_hd__xnor2_1
x60 err0 err1 vss vss vdd vdd n162 sky130_fd_sc_hd__nor2_1
x61 n151 n156 n157 vss vss vdd vdd n163 sky130_fd_sc_hd__nand3_1
x62 err1 n159 n162 n163 vss vss vdd vdd n164 sky130_fd_sc_hd__o2bb2ai_1
x63 err0 n159 vss vss vdd vdd n165 sky130_fd_sc_hd__xnor2_1
x64 n77 n138 n142 n82 vss vss vdd vdd n166 sky130_fd_sc_hd__nand4bb_1
x65 n148 n166 n158 vss vss vdd vdd n167 sky130_fd_sc_hd__o21ai_0
x66 n153 n158 n167 n168 vss vss vdd vdd n169 sky130_fd_sc_hd__o22a_1
x67 n170 n158 n167 n153 vss vss vdd vdd n171 sky130_fd_sc_hd__o22a_1
x68 n172 n158 n167 n170 vss vss vdd vdd n173 sky130_fd_sc_hd__o22a_1
x69 rxd n142 vss vss vdd vdd n174 sky130_fd_sc_hd__nor2_1
x70 rxd n142 vss vss vdd vdd n175 sky130_fd_sc_hd__or2_0
x71 rxd n139 n142 vss vss vdd vdd n176 sky130_fd_sc_hd__o21ai_0
x72 n177 n178 vss vss vdd vdd n179 sky130_fd_sc_hd__and2_0
x73 n141 n176 n179 n180 vss vss vdd vdd n181 sky130_fd_sc_hd__a31oi_1
x74 n141 n175 n176 n181 vss vss vdd vdd n182 sky130_fd_sc_hd__a31oi_1
x75 n172 n167 vss vss vdd vdd n183 sky130_fd_sc_hd__nor2_1
x76 n155 n157 n183 vss vss vdd vdd n184 sky130_fd_sc_hd__a21oi_1
x77 n180 n174 n179 vss vss vdd vdd n185 sky130_fd_sc_hd__nand3_1
x78 n141 n176 n185 vss vss vdd vdd n186 sky130_fd_sc_hd__nand3_1
x79 n142 n141 n186 vss vss vdd vdd n187 sky130_fd_sc_hd__o21a_1
x80 n148 n166 n88 vss vss vdd vdd n188 sky130_fd_sc_hd__o21bai_1
x81 n89 n93 n90 vss vss vdd vdd n189 sky130_fd_sc_hd__and3_1
x82 n157 n189 vss vss vdd vdd n190 sky130_fd_sc_hd__nand2_1
x83 n88 n148 n166 vss vss vdd vdd n191 sky130_fd_sc_hd__nor3_1
x84 n91 n87 n190 vss vss vdd vdd n192 sky130_fd_sc_hd__or3_1
x85 n87 n190 n91 vss vss vdd vdd n193 sky130_fd_sc_hd__o21ai_0
x86 n191 n193 n192 vss vss vdd vdd n194 sky130_fd_sc_hd__o21ai_0
x87 n85 n167 n189 n191 vss vss vdd vdd n195 sky130_fd_sc_hd__a31o_1
x88 n85 n157 n189 n86 vss vss vdd vdd n196 sky130_fd_sc_hd__a31oi_1
x89 n86 n195 n196 vss vss vdd vdd n197 sky130_fd_sc_hd__a21oi_1
x90 n77 n93 n87 n92 vss vss vdd vdd n198 sky130_fd_sc_hd__nor4_1
x91 err0 err1 err3 vss vss vdd vdd n199 sky130_fd_sc_hd__nor3_1
x92 n81 n198 n199 vss vss vdd vdd n200 sky130_fd_sc_hd__nand3_1
x93 n84 n198 n200 n156 vss vss vdd vdd n201 sky130_fd_sc_hd__o22ai_1
x94 n167 n189 n85 vss vss vdd vdd n202 sky130_fd_sc_hd__a21oi_1
x95 n195 n202 vss vss vdd vdd n203 sky130_fd_sc_hd__nor2_1
x96 n168 n158 n167 n154 vss vss vdd vdd n204 sky130_fd_sc_hd__o22a_1
x97 n81 n160 err3 vss vss vdd vdd n205 sky130_fd_sc_hd__o21bai_1
x98 n89 n93 n167 n191 vss vss vdd vdd n206 sky130_fd_sc_hd__a31o_1
x99 n90 n206 n190 vss vss vdd vdd n207 sky130_fd_sc_hd__o21a_1
x100 n82 n143 n144 rxd vss vss vdd vdd n208 sky130_fd_sc_hd__or4b_1
x101 n83 n145 n208 vss vss vdd vdd n209 sky130_fd_sc_hd__o21ai_0
x102 n89 n167 n93 vss vss vdd vdd n210 sky130_fd_sc_hd__a21oi_1
x103 n206 n210 vss vss vdd vdd n211 sky130_fd_sc_hd__nor2_1
x104 n88 n89 n167 vss vss vdd vdd n212 sky130_fd_sc_hd__nand3_1
x105 n89 n167 n212 vss vss vdd vdd n213 sky130_fd_sc_hd__o21a_1
x106 n178 n141 n176 n185 n177 vss vss vdd vdd n214 sky130_fd_sc_hd__a41oi_1
x107 n175 n179 n176 n141 vss vss vdd vdd n215 sky130_fd_sc_hd__o211a_1
x108 n185 n215 n214 vss vss vdd vdd n216 sky130_fd_sc_hd__a21oi_1
x109 rxd n178 n142 vss vss vdd vdd n217 sky130_fd_sc_hd__o21bai_1
x110 n217 n178 n186 vss vss vdd vdd n218 sky130_fd_sc_hd__mux2_1
x111 n105 n108 vss vss vdd vdd n219 sky130_fd_sc_hd__nand2_1
x112 n105 n104 n111 vss vss vdd vdd n220 sky130_fd_sc_hd__o21ai_0
x113 n219 n220 vss vss vdd vdd n221 sky130_fd_sc_hd__nand2_1
x114 tm n95 n108 n111 vss vss vdd vdd n222 sky130_fd_sc_hd__nor4_1
x115 valid n106 n222 vss vss vdd vdd n223 sky130_fd_sc_hd__mux2_1
x116 n80 n112 n113 n114 vss vss vdd vdd n224 sky130_fd_sc_hd__a31oi_1
x117 rxd n80 n106 n224 vss vss vdd vdd n225 sky130_fd_sc_hd__a211oi_1
x118 n79 n115 vss vss vdd vdd n226 sky130_fd_sc_hd__nor2_1
x119 n107 n226 vss vss vdd vdd n227 sky130_fd_sc_hd__nor2_1
x120 rxd n80 n227 vss vss vdd vdd n228 sky130_fd_sc_hd__a21oi_1
x121 rxc n218 n110 vss vss vdd vdd n178 sky130_fd_sc_hd__dfrtp_1
x122 rxc n216 n110 vss vss vdd vdd n177 sky130_fd_sc_hd__dfrtp_1
x123 rxc n182 n110 vss vss vdd vdd n180 sky130_fd_sc_hd__dfrtp_1
x124 rxc n187 n110 vss vss vdd vdd n142 sky130_fd_sc_hd__dfrtp_1
x125 rxc n188 n110 vss vss vdd vdd n88 sky130_fd_sc_hd__dfrtp_1
x126 rxc n213 n110 vss vss vdd vdd n89 sky130_fd_sc_hd__dfrtp_1
x127 rxc n211 n110 vss vss vdd vdd n93 sky130_fd_sc_hd__dfrtp_1
x128 rxc n207 n110 vss vss vdd vdd n90 sky130_fd_sc_hd__dfrtp_1
x129 rxc n203 n110 vss vss vdd vdd n85 sky130_fd_sc_hd__dfrtp_1
x130 rxc n197 n110 vss vss vdd vdd n86 sky130_fd_sc_hd__dfrtp_1
x131 rxc n194 n110 vss vss vdd vdd n91 sky130_fd_sc_hd__dfrtp_1
x132 rxc n201 n110 vss vss vdd vdd pass sky130_fd_sc_hd__dfrtp_1
x133 rxc n184 n110 vss vss vdd vdd n172 sky130_fd_sc_hd__dfrtp_1
x134 rxc n173 n110 vss vss vdd vdd n170 sky130_fd_sc_hd__dfrtp_1
x135 rxc n171 n110 vss vss vdd vdd n153 sky130_fd_sc_hd__dfrtp_1
x136 rxc n169 n110 vss vss vdd vdd n168 sky130_fd_sc_hd__dfrtp_1
x137 rxc n204 n110 vss vss vdd vdd n154 sky130_fd_sc_hd__dfrtp_1
x138 rxc n165 n110 vss vss vdd vdd err0 sky130_fd_sc_hd__dfrtp_1
x139 rxc n164 n110 vss vss vdd vdd err1 sky130_fd_sc_hd__dfrtp_1
x140 rxc n161 n110 vss vss vdd vdd err2 sky130_fd_sc_hd__dfrtp_1
x141 rxc n205 n110 vss vss vdd vdd err3 sky130_fd_sc_hd__dfrtp_1
x142 rxc n150 n110 vss vss vdd vdd n137 sky130_fd_sc_hd__dfrtp_1
x143 rxc n147 n110 vss vss vdd vdd n138 sky130_fd_sc_hd__dfrtp_1
x144 rxc n209 n110 vss vss vdd vdd n82 sky130_fd_sc_hd__dfrtp_1
x145 rxc n136 n96 vss vss vdd vdd n98 sky130_fd_sc_hd__dfrtp_1
x146 rxc n134 n96 vss vss vdd vdd n97 sky130_fd_sc_hd__dfrtp_1
x147 rxc n131 n96 vss vss vdd vdd n99 sky130_fd_sc_hd__dfrtp_1
x148 rxc n128 n96 vss vss vdd vdd n101 sky130_fd_sc_hd__dfrtp_1
x149 rxc n125 n96 vss vss vdd vdd n103 sky130_fd_sc_hd__dfrtp_1
x150 rxc n221 n96 vss vss vdd vdd n105 sky130_fd_sc_hd__dfrtp_1
x151 rxc n223 rst_n vss vss vdd vdd valid sky130_fd_sc_hd__dfrtp_1
x152 rxc n122 n96 vss vss vdd vdd n113 sky130_fd_sc_hd__dfrtp_1
x153 rxc n120 n96 vss vss vdd vdd n112 sky130_fd_sc_hd__dfrtp_1
x154 rxc n225 n96 vss vss vdd vdd n114 sky130_fd_sc_hd__dfrtp_1
x155 rxc n228 n96 vss vss vdd vdd n107 sky130_fd_sc_hd__dfrtp_1
x156 rxc n109 n96 vss vss vdd vdd n79 sky130_fd_sc_hd__dfrtp_1
x157 n229 rxd rst_n vss vss vdd vdd cfg0 sky130_fd_sc_hd__dfrtp_1
x158 n229 cfg0 rst_n vss vss vdd vdd cfg1 sky130_fd_sc_hd__dfrtp_1
x159 n229 cfg1 rst_n vss vss vdd vdd cfg2 sky130_fd_sc_hd__dfrtp_1
x160 n229 cfg2 rst_n vss vss vdd vdd cfg3 sky130_fd_sc_hd__dfrtp_1
x161 n229 cfg3 rst_n vss vss vdd vdd cfg4 sky130_fd_sc_hd__dfrtp_1
x162 n229 cfg4 rst_n vss vss vdd vdd cfg5 sky130_fd_sc_hd__dfrtp_1
x163 n229 cfg5 rst_n vss vss vdd vdd cfg6 sky130_fd_sc_hd__dfrtp_1
x164 n229 cfg6 rst_n vss vss vdd vdd cfg7 sky130_fd_sc_hd__dfrtp_1
x165 n229 cfg7 rst_n vss vss vdd vdd cfg8 sky130_fd_sc_hd__dfrtp_1
x166 n229 cfg8 rst_n vss vss vdd vdd cfg9 sky130_fd_sc_hd__dfrtp_1
x167 n229 cfg9 rst_n vss vss vdd vdd cfg10 sky130_fd_sc_hd__dfrtp_1
x168 n229 cfg10 rst_n vss vss vdd vdd cfg11 sky130_fd_sc_hd__dfrtp_1
x169 n229 cfg11 rst_n vss vss vdd vdd cfg12 sky130_fd_sc_hd__dfrtp_1
x170 n229 cfg12 rst_n vss vss vdd vdd cfg13 sky130_fd_sc_hd__dfrtp_1
x171 n229 cfg13 rst_n vss vss vdd vdd cfg14 sky130_fd_sc_hd__dfrtp_1
x172 n229 cfg14 rst_n vss vss vdd vdd cfg15 sky130_fd_sc_hd__dfrtp_1
x173 n229 cfg15 rst_n vss vss vdd vdd cfg16 sky130_fd_sc_hd__dfrtp_1
x174 n229 cfg16 rst_n vss vss vdd vdd cfg17 sky130_fd_sc_hd__dfrtp_1
x175 n229 cfg17 rst_n vss vss vdd vdd cfg18 sky130_fd_sc_hd__dfrtp_1
x176 n229 cfg18 rst_n vss vss vdd vdd cfg19 sky130_fd_sc_hd__dfrtp_1
x177 n229 cfg19 rst_n vss vss vdd vdd cfg20 sky130_fd_sc_hd__dfrtp_1
x178 n229 cfg20 rst_n vss vss vdd vdd cfg21 sky130_fd_sc_hd__dfrtp_1
x179 n229 cfg21 rst_n vss vss vdd vdd cfg22 sky130_fd_sc_hd__dfrtp_1
x180 n229 cfg22 rst_n vss vss vdd vdd cfg23 sky130_fd_sc_hd__dfrtp_1
x181 n229 cfg23 rst_n vss vss vdd vdd cfg24 sky130_fd_sc_hd__dfrtp_1
x182 n229 cfg24 rst_n vss vss vdd vdd cfg25 sky130_fd_sc_hd__dfrtp_1
x183 n229 cfg25 rst_n vss vss vdd vdd cfg26 sky130_fd_sc_hd__dfrtp_1
x184 n229 cfg26 rst_n vss vss vdd vdd cfg27 sky130_fd_sc_hd__dfrtp_1
x185 n229 cfg27 rst_n vss vss vdd vdd cfg28 sky130_fd_sc_hd__dfrtp_1
x186 n229 cfg28 rst_n vss vss vdd vdd cfg29 sky130_fd_sc_hd__dfrtp_1
x187 n229 cfg29 rst_n vss vss vdd vdd cfg30 sky130_fd_sc_hd__dfrtp_1
x188 n229 cfg30 rst_n vss vss vdd vdd cfg31 sky130_fd_sc_hd__dfrtp_1
x189 n229 cfg31 rst_n vss vss vdd vdd cfg32 sky130_fd_sc_hd__dfrtp_1
x190 n229 cfg32 rst_n vss vss vdd vdd cfg33 sky130_fd_sc_hd__dfrtp_1
x191 n229 cfg33 rst_n vss vss vdd vdd cfg34 sky130_fd_sc_hd__dfrtp_1
x192 n229 cfg34 rst_n vss vss vdd vdd cfg35 sky130_fd_sc_hd__dfrtp_1
x193 n229 cfg35 rst_n vss vss vdd vdd cfg36 sky130_fd_sc_hd__dfrtp_1
x194 n229 cfg36 rst_n vss vss vdd vdd cfg37 sky130_fd_sc_hd__dfrtp_1
x195 n229 cfg37 rst_n vss vss vdd vdd cfg38 sky130_fd_sc_hd__dfrtp_1
x196 n229 cfg38 rst_n vss vss vdd vdd cfg39 sky130_fd_sc_hd__dfrtp_1
x197 n229 cfg39 rst_n vss vss vdd vdd cfg40 sky130_fd_sc_hd__dfrtp_1
x198 n229 cfg40 rst_n vss vss vdd vdd cfg41 sky130_fd_sc_hd__dfrtp_1
x199 n229 cfg41 rst_n vss vss vdd vdd cfg42 sky130_fd_sc_hd__dfrtp_1
x200 n229 cfg42 rst_n vss vss vdd vdd cfg43 sky130_fd_sc_hd__dfrtp_1
x201 n229 cfg43 rst_n vss vss vdd vdd cfg44 sky130_fd_sc_hd__dfrtp_1
x202 n229 cfg44 rst_n vss vss vdd vdd cfg45 sky130_fd_sc_hd__dfrtp_1
x203 n229 cfg45 rst_n vss vss vdd vdd cfg46 sky130_fd_sc_hd__dfrtp_1
x204 n229 cfg46 rst_n vss vss vdd vdd cfg47 sky130_fd_sc_hd__dfrtp_1
x205 n229 cfg47 rst_n vss vss vdd vdd cfg48 sky130_fd_sc_hd__dfrtp_1
x206 n229 cfg48 rst_n vss vss vdd vdd cfg49 sky130_fd_sc_hd__dfrtp_1
x207 n229 cfg49 rst_n vss vss vdd vdd cfg50 sky130_fd_sc_hd__dfrtp_1
x208 n229 cfg50 rst_n vss vss vdd vdd cfg51 sky130_fd_sc_hd__dfrtp_1
x209 n229 cfg51 rst_n vss vss vdd vdd cfg52 sky130_fd_sc_hd__dfrtp_1
x210 n229 cfg52 rst_n vss vss vdd vdd cfg53 sky130_fd_sc_hd__dfrtp_1
x211 n229 cfg53 rst_n vss vss vdd vdd cfg54 sky130_fd_sc_hd__dfrtp_1
x212 n229 cfg54 rst_n vss vss vdd vdd cfg55 sky130_fd_sc_hd__dfrtp_1
x213 n229 cfg55 rst_n vss vss vdd vdd cfg56 sky130_fd_sc_hd__dfrtp_1
x214 n229 cfg56 rst_n vss vss vdd vdd cfg57 sky130_fd_sc_hd__dfrtp_1
x215 n229 cfg57 rst_n vss vss vdd vdd cfg58 sky130_fd_sc_hd__dfrtp_1
x216 n229 cfg58 rst_n vss vss vdd vdd cfg59 sky130_fd_sc_hd__dfrtp_1
x217 n229 cfg59 rst_n vss vss vdd vdd cfg60 sky130_fd_sc_hd__dfrtp_1
x218 n229 cfg60 rst_n vss vss vdd vdd cfg61 sky130_fd_sc_hd__dfrtp_1
x219 n229 cfg61 rst_n vss vss vdd vdd cfg62 sky130_fd_sc_hd__dfrtp_1
x220 n229 cfg62 rst_n vss vss vdd vdd cfg63 sky130_fd_sc_hd__dfrtp_1
x221 rxc n94 n110 vss vss vdd vdd n77 sky130_fd_sc_hd__dfrtp_1
x222 rxc n79 vss vss vdd vdd n229 sky130_fd_sc_hd__dlclkp_4
.ends rx_logic
