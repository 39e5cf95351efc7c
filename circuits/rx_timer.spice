* rx_timer
.subckt rx_timer vdd vss en rst vref ib out

* decode enable and clear
* minimum inverter, logic only
xmn_en en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the nfet width for equal edges
xmp_en en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* idle latch
* idle is set while en is low and cleared by the first reset after en rises, and clear holds the
* switch on until then. Left to float after en rose, the ramp stood above vdd with the bias still off
* and was lifted by the comparator's tail as it rose, to 97 mV over vdd (tt, 125 C).
* idle_n = nor(en_n, idle), minimum logic
xmn_i1 idle_n en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nor pull-down on idle
xmn_i2 idle_n idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* series pfet on the vdd side; en_n rises only while idle_n is being pulled low, so the stack follows it
xmp_i1 idle_n_stack en_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* series pfet of the nor
xmp_i2 idle_n idle idle_n_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* idle = not((rst and ib) or idle_n). A reset clears idle only once ib is up: a ramp released while
* the bias started picked up 45 mV over vdd from xmn_dis's forming channel.
xmn_i3 idle rst idle_foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* series nfet on ib
xmn_i6 idle_foot ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nor pull-down on idle_n
xmn_i4 idle idle_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* series pfet on the vdd side
xmp_i3 idle_stack idle_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* series pfet on rst, next to the output, so each reset finds the stack tied to idle
xmp_i4 idle rst idle_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* holds idle high through a reset that comes before ib is up. Without it idle floated and rst's edge
* lifted it 117 mV over vdd (ff, 125 C). L 1 so that the nfets win once ib is up.
xmp_i5 idle ib idle_stack vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* empties idle_stack while idle_n is high; lvt and twice minimum, as xmn_q5
xmn_i5 idle_stack idle_n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* clear_n = nor(rst, idle), nfets of the nor
xmn_c1 clear_n rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* nor pull-down on idle
xmn_c2 clear_n idle vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* series pfets doubled against the stack. idle is on the vdd side, so the first reset after en, which
* comes while idle is high, finds the stack tied to clear_n.
xmp_c2 clear_stack idle vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* series pfet on rst
xmp_c1 clear_n rst clear_stack vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* drives the latch and the switch driver, about 15 fF
xmn_c3 clear clear_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pfet of the clear inverter
xmp_c3 clear clear_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* switch driver, switch_n = nor(clear, out), about 80 fF of switch gate
* The switch also holds Ct at vdd from rxc's rising edge to the next reset. A ramp left to run down to
* vss took xmn_dis into triode, and its channel charge kicked ib by 27 mV at every reset, so the first
* bit after an idle line came 8 ns early (tt).
xmn_c4 switch_n clear vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* nor pull-down on out
xmn_c5 switch_n out vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* series pfets doubled against the stack; a fast opening keeps the charge injection repeatable.
* out is on the vdd side, so switch_stack is tied to switch_n when out rises.
xmp_c5 switch_stack out vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* series pfet on clear
xmp_c4 switch_n clear switch_stack vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* bias diode
* strong inversion, gm/ID 5.7 at ss, -40 C and 3.7 at 125 C; L 20 for 0.2% sigma in the 1:1 ramp mirror
xmn_d ib ib vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* holds the bias gates low while en is low, so every mirror is off
xmn_off ib en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ramp
* Ct sets Rb*Ct/k with k = 1, in two units that share a common-centroid array with ramp B.
* The unit centres the sampling delay's 3-sigma ends between the RC extremes.
xct1 ramp vss sky130_fd_pr__cap_mim_m3_1 w=23.085 l=23.085
xct2 ramp vss sky130_fd_pr__cap_mim_m3_1 w=23.085 l=23.085
* copy of xmn_d; stays saturated down to VDD/2 at ss
xmn_dis ramp ib vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* wide enough that Ct reaches VDD before the switch opens at ss, 1.62 V, -40 C (it reads 7.6 mV
* above VDD at the middle of the opening edge, lifted through the overlap)
* L 0.3 because at L 0.15 the switch's leakage at ff, 1.98 V, 125 C took about 4% of the discharge
* current. A wider switch does not help, because its overlap lifts the ramp as it opens.
xmp_sw ramp switch_n vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.3 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* comparator input stage
* The ramp drives the side of the pair away from the mirror diode. The mirror then holds stage1 just
* above the tail node until the crossing, so stage1 needs only a few hundred mV to trip.
* header that cuts the comparator off while en is low, 20 mV drop at 6 uA
xmp_hdr supply en_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ties the tail low while en is low
xmn_toff tail en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* about 5 uA from the 10 uA diode; tail value is not critical. Short, because the channel charge of a
* W 5, L 20 tail pumped the floating tail 0.17 V above vdd while the bias started during a supply ramp.
xmn_tail tail ib vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=4 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
* gm/ID 17 at 2.5 uA; W*L 24 for 1.6 mV of pair offset, under 0.2% of the ramp's swing to vref
xmn_inp stage1 ramp tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* matched to xmn_inp
xmn_inn mirror vref tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* gm/ID 7.3 at 2.5 uA; low gm/ID and W*L 16 keep the load's share of the offset small
xmp_ld1 mirror mirror supply vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* matched to xmp_ld1
xmp_ld2 stage1 mirror supply vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* comparator gain stage
* Its source sits on the tail so that the trip level follows the tail at every corner. With the source
* on vss it conducted at rest at ff, 125 C and tripped 70 ns after each reset.
* off at rest; trips once stage1 is about one threshold above the tail
xmn_gain stage2 stage1 tail vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* weak pull-up, well under 1 uA, draws current only after the trip
xmp_pull stage2 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* sets stage2 high during clear, so the latch cannot set when rst falls
xmp_clr stage2 switch_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Stage1 is tied to the tail during clear, so it starts each ramp where it rests until the crossing.
* Left high, it took the reset edge of the ramp through xmn_inp and xmn_gain and rose up to 0.21 V over vdd.
* The tail follows the ramp's edge up to about 0.9 V, which an nfet alone cannot pass.
* tie, nfet side; minimum, it carries only the load's few uA into the tail
xmn_tie stage1 clear tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* tie, pfet side; minimum
xmp_tie stage1 switch_n tail vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* restore edges
* minimum inverter, trip is high once the ramp is below vref
xmn_s1 trip stage2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pfet of the trip inverter
xmp_s1 trip stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* latch, clear wins
* A set that comes after the first trip, or chatter at the crossing, cannot make a second rxc edge.
* Each stacked pfet node is pulled to vss while the pfet above it is off. Left floating at vdd, such a
* node took the gate edge and the channel charge of that pfet as it turned off, and rose up to 0.4 V
* over the supply.
* held = nor(clear, held_n), minimum logic
xmn_q1 held clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nor pull-down on held_n
xmn_q2 held held_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* series pfet of the nor
xmp_q1 held_stack clear vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* series pfet of the nor
xmp_q2 held held_n held_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* empties held_stack while clear is high; lvt and twice minimum, so it conducts before xmp_q1 turns off
xmn_q5 held_stack clear vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* held_n = nor(trip, held), minimum logic
xmn_q3 held_n trip vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nor pull-down on held
xmn_q4 held_n held vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* series pfet of the nor, on the vdd side so that the stack does not swing as trip sets the latch
xmp_q4 held_n_stack held vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* series pfet of the nor
xmp_q3 held_n trip held_n_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* empties held_n_stack while held is high; as xmn_q5
xmn_q6 held_n_stack held vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output buffer
* The logic is taken to have its own clock buffer. This pair still drives 300 fF with edges under 0.5 ns at tt.
* first stage, fan-out of about 4 into the final stage
xmn_o1 out_n held vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* pfet of the first stage
xmp_o1 out_n held vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
* final stage, about 1 mA into the clock tree
xmn_o2 out out_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* pfet of the final stage
xmp_o2 out out_n vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* wire estimates
cw_ramp ramp vss 5f
cw_ib ib vss 5f
cw_tail tail vss 2f
cw_stage1 stage1 vss 2f
cw_stage2 stage2 vss 2f
cw_switch switch_n vss 5f
cw_clear clear vss 3f
cw_out out vss 10f
.ends rx_timer
