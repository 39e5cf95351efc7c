* soa test cells
.subckt soa_top vdd vss a b
xn a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xleaf vdd vss a soa_leaf
xr a b vss sky130_fd_pr__res_high_po_0p35 l=10
.ends soa_top

.subckt soa_leaf vdd vss in
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xl out in vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ; a comment
.ends soa_leaf
