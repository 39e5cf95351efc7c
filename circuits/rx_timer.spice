* rx_timer
.subckt rx_timer vdd vss en track rst vref ib out trip_b line_idle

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

* ramp B decode
* Ramp B runs only with en and track both high. run_b_n = nand(en, track), stacked nfets doubled
xmn_m1 run_b_n en run_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* lower nfet of the nand
xmn_m2 run_stack track vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* nand pull-up on en
xmp_m1 run_b_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* nand pull-up on track
xmp_m2 run_b_n track vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* drives only the nfet of the discharge cut-off. Twice minimum, because the cut-off's channel lifts
* run_b as dis_b rises when track does (126 mV over vdd at minimum size, tt).
xmn_m3 run_b run_b_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pfet of the run_b inverter
xmp_m3 run_b run_b_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* start ramp B on rxc
* start_b = nor(out_n, run_b_n) is a copy of out that rises beside it and stays low while ramp B is
* off, so the one-shot below makes no edge in the ratiometric mode. It crosses half the supply
* 0.07 ns ahead of out at tt.
* nor pull-down on out_n
xmn_g1 start_b out_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nor pull-down on run_b_n
xmn_g2 start_b run_b_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* series pfet on run_b_n, on the vdd side, because run_b_n is static while ramp B runs
xmp_g2 start_stack run_b_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* series pfet on out_n, next to the output
xmp_g1 start_b out_n start_stack vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* empties start_stack while run_b_n is high; as xmn_q5
xmn_g3 start_stack run_b_n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* reset pulse of ramp B
* Every device, the delay and the wire loads copy rx_edge's one-shot, so that rst_b lasts as long as
* rst and comes as late after its input edge.
* copy of rx_edge's input inverter
xmn_b_in start_n_b start_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pfet of the input inverter
xmp_b_in start_n_b start_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* copy of rx_edge's delay resistor
xrd_b start_n_b slow_b vss sky130_fd_pr__res_high_po_0p35 l=39
* copy of rx_edge's delay capacitor
xcd_b slow_b vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
* copy of the first squaring inverter
xmn_b_sq1 late_b slow_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pfet of the first squaring inverter
xmp_b_sq1 late_b slow_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* copy of the second squaring inverter
xmn_b_sq2 armed_b late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pfet of the second squaring inverter
xmp_b_sq2 armed_b late_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* copy of the nand, pulse_n_b = nand(start_b, armed_b), stacked nfets doubled
xmn_b_nd1 pulse_n_b start_b pulse_stack_b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* lower nfet of the nand
xmn_b_nd2 pulse_stack_b armed_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* nand pull-up on start_b
xmp_b_nd1 pulse_n_b start_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* nand pull-up on armed_b
xmp_b_nd2 pulse_n_b armed_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* copy of the output inverter, drives B's clear gates and the rst_b wire
xmn_b_out rst_b pulse_n_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pfet of the output inverter
xmp_b_out rst_b pulse_n_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* load only: copy of rx_edge's delayed-data inverter, which slows the fall of armed and so sets the pulse's end
xmn_b_late late_load_b armed_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pfet of the load inverter
xmp_b_late late_load_b armed_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* idle latch of ramp B
* A copy of ramp A's idle latch on run_b_n and rst_b. idle_b holds ramp B cleared from en or track
* low until the first rst_b after both are high.
* idle_n_b = nor(run_b_n, idle_b), minimum logic
xmn_bi1 idle_n_b run_b_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nor pull-down on idle_b
xmn_bi2 idle_n_b idle_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* series pfet on the vdd side, as xmp_i1
xmp_bi1 idle_n_stack_b run_b_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* series pfet of the nor
xmp_bi2 idle_n_b idle_b idle_n_stack_b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* idle_b = not((rst_b and ib) or idle_n_b), as xmn_i3
xmn_bi3 idle_b rst_b idle_foot_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* series nfet on ib
xmn_bi6 idle_foot_b ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nor pull-down on idle_n_b
xmn_bi4 idle_b idle_n_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* series pfet on the vdd side
xmp_bi3 idle_stack_b idle_n_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* series pfet on rst_b, next to the output
xmp_bi4 idle_b rst_b idle_stack_b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* holds idle_b high through a reset that comes before ib is up, as xmp_i5
xmp_bi5 idle_b ib idle_stack_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* empties idle_stack_b while idle_n_b is high; as xmn_q5
xmn_bi5 idle_stack_b idle_n_b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* clear of ramp B, a copy of ramp A's
* clear_n_b = nor(rst_b, idle_b), nfets of the nor
xmn_bc1 clear_n_b rst_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* nor pull-down on idle_b
xmn_bc2 clear_n_b idle_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* series pfet on idle_b, on the vdd side as xmp_c2
xmp_bc2 clear_stack_b idle_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* series pfet on rst_b
xmp_bc1 clear_n_b rst_b clear_stack_b vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* clear inverter, as xmn_c3
xmn_bc3 clear_b clear_n_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pfet of the clear inverter
xmp_bc3 clear_b clear_n_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* switch driver, switch_n_b = nor(clear_b, trip_b); trip_b holds ramp B at vdd from its trip to its next reset
xmn_bc4 switch_n_b clear_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* nor pull-down on trip_b
xmn_bc5 switch_n_b trip_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* series pfet on trip_b, on the vdd side as xmp_c5
xmp_bc5 switch_stack_b trip_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* series pfet on clear_b
xmp_bc4 switch_n_b clear_b switch_stack_b vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ramp B
* Ct copy, units for the common-centroid array with xct1 and xct2
xct_b1 ramp_b vss sky130_fd_pr__cap_mim_m3_1 w=23.085 l=23.085
* second unit of the copy
xct_b2 ramp_b vss sky130_fd_pr__cap_mim_m3_1 w=23.085 l=23.085
* Cuts the discharge while ramp B is off, on the drain side so that the copy's gate and source see
* exactly what xmn_dis sees. It follows en and track, not B's idle latch: switched at B's first reset,
* xmn_dis_b left triode there, its channel charge lifted ib by 60 mV and that ramp ended 19 ns early
* (tt). Track raised while en is high still does this once, so the ramp then running ends about 16 ns
* early (tt). lvt and short, because the copy's current falls by about 3.6%/V of drain voltage (tt).
* It leaks 19 nA at ff, 1.98 V, 125 C.
xmn_cut ramp_b run_b dis_b vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Passes back to the held ramp the channel charge that xmn_dis_b pushes into dis_b as the bias starts,
* which the nfet cannot pass; dis_b rose to 11 V (tt) through the nfet alone. Minimum, because its
* channel adds to ramp B's capacitance.
xmp_cut ramp_b run_b_n dis_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* copy of xmn_dis
xmn_dis_b dis_b ib vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Holds dis_b at vss while ramp B is off, for the same charge when en rises with track low.
* L 1 keeps its leakage off the discharge current at 125 C.
xmn_hold_b dis_b run_b_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* copy of xmp_sw
xmp_sw_b ramp_b switch_n_b vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.3 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* comparator of ramp B, a copy of ramp A's
* header, off while ramp B is off
xmp_hdr_b supply_b run_b_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ties the tail low while ramp B is off
xmn_toff_b tail_b run_b_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* copy of xmn_tail
xmn_tail_b tail_b ib vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=4 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
* copy of xmn_inp
xmn_inp_b stage1_b ramp_b tail_b vss sky130_fd_pr__nfet_01v8_lvt w=8 l=3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* copy of xmn_inn
xmn_inn_b mirror_b vref tail_b vss sky130_fd_pr__nfet_01v8_lvt w=8 l=3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* copy of xmp_ld1
xmp_ld1_b mirror_b mirror_b supply_b vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* copy of xmp_ld2
xmp_ld2_b stage1_b mirror_b supply_b vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* copy of xmn_gain
xmn_gain_b stage2_b stage1_b tail_b vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* copy of xmp_pull
xmp_pull_b stage2_b vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* copy of xmp_clr
xmp_clr_b stage2_b switch_n_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* copy of xmn_tie
xmn_tie_b stage1_b clear_b tail_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* copy of xmp_tie
xmp_tie_b stage1_b switch_n_b tail_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* copy of the trip inverter
xmn_bs1 crossed_b stage2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pfet of the trip inverter
xmp_bs1 crossed_b stage2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* latch of ramp B, clear wins, a copy of ramp A's
* held_b = nor(clear_b, held_n_b), minimum logic
xmn_bq1 held_b clear_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nor pull-down on held_n_b
xmn_bq2 held_b held_n_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* series pfet of the nor
xmp_bq1 held_stack_b clear_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* series pfet of the nor
xmp_bq2 held_b held_n_b held_stack_b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* empties held_stack_b while clear_b is high, as xmn_q5
xmn_bq5 held_stack_b clear_b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* held_n_b = nor(crossed_b, held_b), minimum logic
xmn_bq3 held_n_b crossed_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nor pull-down on held_b
xmn_bq4 held_n_b held_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* series pfet of the nor, on the vdd side as xmp_q4
xmp_bq4 held_n_stack_b held_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* series pfet of the nor
xmp_bq3 held_n_b crossed_b held_n_stack_b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* empties held_n_stack_b while held_b is high, as xmn_q5
xmn_bq6 held_n_stack_b held_b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* trip_b buffer
* A copy of out's buffer. trip_b carries about 10 fF of wire and the phase detector's input against
* the 90 to 110 fF on out, which puts B's output about 0.1 ns ahead of A's (tt). The cut-off adds
* about 0.6 ns to B's ramp, so B still ends 0.3 to 0.5 ns after A at tt.
* copy of the first stage of out's buffer
xmn_bo1 trip_n_b held_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* pfet of the first stage
xmp_bo1 trip_n_b held_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
* copy of the final stage of out's buffer
xmn_bo2 trip_b trip_n_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* pfet of the final stage
xmp_bo2 trip_b trip_n_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* line idle detector
* A third ramp, reset with Ct and run down by a twentieth of the timer's current, crosses the inverter's
* threshold about six sampling delays after the last rxd edge, beyond any bit period. line_idle then
* returns the framing to its idle state, because after a long gap the coupling has settled at the line's
* low level and the first '0' bits come out wide enough to be sampled as '1'.
* inverts clear for the switch, minimum
xmn_ci clear_c_n clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pfet of the clear inverter
xmp_ci clear_c_n clear vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* wide, so that one rst pulse recharges the ramp from vss after a long gap
xmp_csw ramp_c clear_c_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 0.5 uA from the 10 uA diode; one twentieth of xmn_d's width at its length
xmn_cdis ramp_c ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* about 0.49 pF; sets the idle time to about six sampling delays
xcc ramp_c vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
* threshold inverter on the slow ramp; L 1 keeps its crowbar current to a few uA
xmn_cq1 idle_slow ramp_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pfet of the threshold inverter
xmp_cq1 idle_slow ramp_c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* squares up the slow edge, minimum
xmn_cq2 line_idle_n idle_slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pfet of the squaring inverter
xmp_cq2 line_idle_n idle_slow vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* output, about 7 fF of logic input and wire
xmn_cq3 line_idle line_idle_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pfet of the output inverter
xmp_cq3 line_idle line_idle_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wire estimates
cw_ramp ramp vss 5f
cw_ib ib vss 5f
cw_tail tail vss 2f
cw_stage1 stage1 vss 2f
cw_stage2 stage2 vss 2f
cw_switch switch_n vss 5f
cw_clear clear vss 3f
cw_out out vss 10f
cw_start_n_b start_n_b vss 2f
cw_slow_b slow_b vss 2f
cw_armed_b armed_b vss 2f
cw_pulse_b pulse_n_b vss 2f
cw_rst_b rst_b vss 5f
cw_ramp_b ramp_b vss 5f
cw_tail_b tail_b vss 2f
cw_stage1_b stage1_b vss 2f
cw_stage2_b stage2_b vss 2f
cw_switch_b switch_n_b vss 5f
cw_clear_b clear_b vss 3f
cw_trip_b trip_b vss 10f
cw_ramp_c ramp_c vss 3f
cw_idle_slow idle_slow vss 2f
.ends rx_timer
