* rx_lock
.subckt rx_lock vdd vss en track kick rst trip_b vref ib ib_lck

* mode: on = and(en, track)
* on_n = nand(en, track), stacked nfets doubled
xmn_m1 on_n en mode_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* lower nfet of the nand
xmn_m2 mode_stack track vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* nand pull-up on en
xmp_m1 on_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* nand pull-up on track
xmp_m2 on_n track vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* drives about 15 fF of switch gates
xmn_m3 on on_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pfet of the on inverter
xmp_m3 on on_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* preset = on_n or kick or timed_out
* preset_n = nor3, minimum nfets
xmn_p1 preset_n on_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nor pull-down on kick, one small gate on rx_bias's start-up node
xmn_p2 preset_n kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nor pull-down on timed_out
xmn_p3 preset_n timed_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* series pfets of the nor3, top
xmp_p1 preset_stack1 on_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* empties preset_stack1 while on_n is high, so that the node cannot float above vdd
xmn_ep1 preset_stack1 on_n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* middle of the stack
xmp_p2 preset_stack2 kick preset_stack1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* empties preset_stack2 while kick is high, so that the node cannot float above vdd
xmn_ep2 preset_stack2 kick vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* next to the output
xmp_p3 preset_n timed_out preset_stack2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* drives the latches, the clear and the preset switch
xmn_p4 preset preset_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pfet of the preset inverter
xmp_p4 preset preset_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* loop capacitor and its preset
* Sets K = T*Gm*alpha/Cl with the transconductor, the pump and the feed-forward below
xcl ctl vss sky130_fd_pr__cap_mim_m3_1 w=18.6 l=18.6
* preset switch to vref, nfet side. L 0.5 keeps its leakage into ctl small at ff, 125 C.
xmn_ps ctl preset vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pfet side, so that ctl reaches vref from either side
xmp_ps ctl preset_n vref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* transconductor: ctl against vref, I_net = I_a - I_b into ib
* ties ib_lck to vdd while off, so rx_bias's copy carries no current and its drain is not left floating
xmp_lkt ib_lck on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* series switch into the tail diode, about 10 mV at 10 uA
xmn_lks ib_lck on tail_gate vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail diode, 10 uA at 0.25 uA/um
xmn_ltd tail_gate tail_gate vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* ties the tail gates to vss while off
xmn_lto tail_gate on_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Tail of the ctl side, 3/4 of the diode: 7.5 uA. Wide and near weak inversion, so it stays saturated
* with source1 at 0.15 V when ctl sits low at ff, -40 C. There a tail in triode had raised Gm by
* 40% and the loop gain with it.
xmn_lt1 source1 tail_gate vss vss sky130_fd_pr__nfet_01v8 w=30 l=2 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
* tail of the vref side, matched to xmn_lt1
xmn_lt2 source2 tail_gate vss vss sky130_fd_pr__nfet_01v8 w=30 l=2 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
* lvt for headroom: its source stays above the tail's saturation at ss, 1.62 V, -40 C; gm/ID about 20
xmn_lp1 drain1 ctl source1 vss sky130_fd_pr__nfet_01v8_lvt w=15 l=1 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
* matched to xmn_lp1
xmn_lp2 drain2 vref source2 vss sky130_fd_pr__nfet_01v8_lvt w=15 l=1 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
* degeneration, 90 kOhm in two units, several times 2/gm so that Gm follows 1/R of the kit
xrdeg1 source1 source_mid vss sky130_fd_pr__res_high_po_0p35 l=45
xrdeg2 source_mid source2 vss sky130_fd_pr__res_high_po_0p35 l=45
* Diode of I_a, lvt at L 1 for a low VSG, so that xmn_lp1 stays saturated with ctl 0.3 V under vdd
* at ss, 1.62 V, 125 C. At L 2 the pair entered triode there, and Gm fell by 13%.
xmp_ld drain1 drain1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* ties the mirror gates to vdd while off
xmp_ldo drain1 on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* I_a, 1:1 copy of xmp_ld
xmp_la source_a drain1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* I_a switch into ib; L 1, because at L 0.15 it leaked 21 nA into ib at ff, 125 C while off
xmp_las ib on_n source_a vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* I_b switch from ib
xmn_lbs ib on drain2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* feed-forward from ctl to ib
* ib's own pole (its gate capacitance over xmn_d's gm, 50 to 100 ns) delays each correction by a good
* part of a bit. A capacitor of about Gm/gm of xmn_d times ib's capacitance steps ib at once by most
* of its final change.
xcff1 feed ctl sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xcff2 feed ctl sky130_fd_pr__cap_mim_m3_1 w=21 l=21
* Joins it to ib in the track mode, lvt on both sides, so that it passes ib's 0.9 to 1.1 V at 1.62 V
* with about 10 kOhm, well under ib's pole.
xmn_ffs ib on feed vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pfet side
xmp_ffs ib on_n feed vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Keeps feed at ib's voltage while the switch is open, so it does not kick ib as track rises. It
* carries no current at rest, so the ratiometric mode keeps its DC path into xmn_d.
xrff feed ib vss sky130_fd_pr__res_high_po_0p35 l=250

* phase-frequency detector, up flip-flop on rst
* Edge-triggered set with clear (the six-nand flip-flop with D high). A clear that ends while rst is
* still high leaves it blocked until rst falls, so a reset inside the rst pulse cannot set it again.
* up1 = nand(up4, up2), minimum nfets doubled for the stack
xmn_u1a up1 up4 up1_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* lower nfet
xmn_u1b up1_s up2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pull-up on up4
xmp_u1a up1 up4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pull-up on up2
xmp_u1b up1 up2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* up2 = nand3(up1, rst, clr_n), nfets tripled for the stack
xmn_u2a up2 up1 up2_s1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* middle nfet
xmn_u2b up2_s1 rst up2_s2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* lower nfet
xmn_u2c up2_s2 clr_n vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* pull-up on up1
xmp_u2a up2 up1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pull-up on rst
xmp_u2b up2 rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pull-up on clr_n
xmp_u2c up2 clr_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* up3 = nand3(up2, rst, up4)
xmn_u3a up3 up2 up3_s1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* middle nfet
xmn_u3b up3_s1 rst up3_s2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* lower nfet
xmn_u3c up3_s2 up4 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* pull-up on up2
xmp_u3a up3 up2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pull-up on rst
xmp_u3b up3 rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pull-up on up4
xmp_u3c up3 up4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* up4 = nand(up3, clr_n)
xmn_u4a up4 up3 up4_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* lower nfet
xmn_u4b up4_s clr_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pull-up on up3
xmp_u4a up4 up3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pull-up on clr_n
xmp_u4b up4 clr_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* up = nand(up2, up_b)
xmn_u5a up up2 up5_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* lower nfet
xmn_u5b up5_s up_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pull-up on up2
xmp_u5a up up2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pull-up on up_b
xmp_u5b up up_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* up_b = nand3(up, up3, clr_n)
xmn_u6a up_b up up6_s1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* middle nfet
xmn_u6b up6_s1 up3 up6_s2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* lower nfet
xmn_u6c up6_s2 clr_n vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* pull-up on up
xmp_u6a up_b up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pull-up on up3
xmp_u6b up_b up3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pull-up on clr_n
xmp_u6c up_b clr_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* phase-frequency detector, down flip-flop on trip_b, a copy of the up flip-flop
* dn1 = nand(dn4, dn2)
xmn_d1a dn1 dn4 dn1_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* lower nfet
xmn_d1b dn1_s dn2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pull-up on dn4
xmp_d1a dn1 dn4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pull-up on dn2
xmp_d1b dn1 dn2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* dn2 = nand3(dn1, trip_b, clr_n)
xmn_d2a dn2 dn1 dn2_s1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* middle nfet
xmn_d2b dn2_s1 trip_b dn2_s2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* lower nfet
xmn_d2c dn2_s2 clr_n vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* pull-up on dn1
xmp_d2a dn2 dn1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pull-up on trip_b
xmp_d2b dn2 trip_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pull-up on clr_n
xmp_d2c dn2 clr_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* dn3 = nand3(dn2, trip_b, dn4)
xmn_d3a dn3 dn2 dn3_s1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* middle nfet
xmn_d3b dn3_s1 trip_b dn3_s2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* lower nfet
xmn_d3c dn3_s2 dn4 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* pull-up on dn2
xmp_d3a dn3 dn2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pull-up on trip_b
xmp_d3b dn3 trip_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pull-up on dn4
xmp_d3c dn3 dn4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* dn4 = nand(dn3, clr_n)
xmn_d4a dn4 dn3 dn4_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* lower nfet
xmn_d4b dn4_s clr_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pull-up on dn3
xmp_d4a dn4 dn3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pull-up on clr_n
xmp_d4b dn4 clr_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* dn = nand(dn2, dn_b)
xmn_d5a dn dn2 dn5_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* lower nfet
xmn_d5b dn5_s dn_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pull-up on dn2
xmp_d5a dn dn2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pull-up on dn_b
xmp_d5b dn dn_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* dn_b = nand3(dn, dn3, clr_n)
xmn_d6a dn_b dn dn6_s1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* middle nfet
xmn_d6b dn6_s1 dn3 dn6_s2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* lower nfet
xmn_d6c dn6_s2 clr_n vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* pull-up on dn
xmp_d6a dn_b dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pull-up on dn3
xmp_d6b dn_b dn3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pull-up on clr_n
xmp_d6c dn_b clr_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* flip-flop node capacitance
* About 60 fF on every node of both flip-flops, so that each node needs about 1 ns to swing. With only
* their gates on them, the down flip-flop's nodes, cleared while trip_b was high, took the set state
* within one time step at the rxc edge (tt, rx_afe at reltol=1e-3), because with the clock high both
* states solve the latch. The added charge keeps a node from moving without a drive that lasts.
xcn_up1 up1 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcn_up2 up2 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcn_up3 up3 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcn_up4 up4 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcn_up up vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcn_up_b up_b vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcn_dn1 dn1 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcn_dn2 dn2 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcn_dn3 dn3 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcn_dn4 dn4 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcn_dn dn vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcn_dn_b dn_b vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* gate stack node capacitance
* About 60 fF on every inner node of the flip-flops' nand stacks and on preset_stack2. Left with their
* junctions alone, these nodes were kicked up to 0.26 V below ground by the gate edges of the devices
* around them once en rose after the supply ramps (stress bench, order 4).
xcs_dn1_s dn1_s vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs_dn2_s1 dn2_s1 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs_dn2_s2 dn2_s2 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs_dn3_s1 dn3_s1 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs_dn3_s2 dn3_s2 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs_dn4_s dn4_s vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs_dn5_s dn5_s vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs_dn6_s1 dn6_s1 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs_dn6_s2 dn6_s2 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs_up1_s up1_s vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs_up2_s1 up2_s1 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs_up2_s2 up2_s2 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs_up3_s1 up3_s1 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs_up3_s2 up3_s2 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs_up4_s up4_s vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs_up5_s up5_s vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs_up6_s1 up6_s1 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs_up6_s2 up6_s2 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs_preset_stack2 preset_stack2 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* reset path
* both_n = nand(up, dn)
xmn_r1a both_n up both_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* lower nfet
xmn_r1b both_s dn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pull-up on up
xmp_r1a both_n up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pull-up on dn
xmp_r1b both_n dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* The reset is delayed by a poly and MIM delay of a few ns, so both pump switches are fully on
* together on every bit and the detector has no dead zone.
xrdel both_n both_rc vss sky130_fd_pr__res_high_po_0p35 l=40
xcdel both_rc vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* minimum inverter; the slow input costs a short crowbar current once a bit
xmn_r2 both_d both_rc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pfet of the inverter
xmp_r2 both_d both_rc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* Stretch the clear by about 8 ns after both_d falls, with a fast pull-down and a slow poly and MIM
* pull-up, so that every node of both flip-flops, slowed by its node capacitance, settles inside it.
* The clear alone was 1.5 ns.
xmn_h1 hold_n both_d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* about 110 kOhm; draws 16 uA only while both_d is high, a few ns a bit
xrhold vdd hold_n vss sky130_fd_pr__res_high_po_0p35 l=120
* about 0.1 pF with the inverter's gate
xchold hold_n vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* minimum inverter; the slow input costs a short crowbar current once a bit
xmn_r4 both_h hold_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pfet of the inverter
xmp_r4 both_h hold_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* clr_n = nor4(preset, armed_b, both_d, both_h), minimum nfets
xmn_r3a clr_n preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nor pull-down on armed_b
xmn_r3b clr_n armed_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nor pull-down on both_d
xmn_r3c clr_n both_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nor pull-down on both_h
xmn_r3d clr_n both_h vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* series pfets tripled against the stack; clr_n drives six flip-flop gates
xmp_r3a clr_stack1 preset vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* empties clr_stack1 while preset is high, so that the node cannot float above vdd
xmn_er3a clr_stack1 preset vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* middle of the stack
xmp_r3b clr_stack2 armed_b clr_stack1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* empties clr_stack2 while armed_b is high, so that the node cannot float above vdd
xmn_er3b clr_stack2 armed_b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* third of the stack
xmp_r3d clr_stack3 both_h clr_stack2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* empties clr_stack3 while both_h is high, so that the node cannot float above vdd
xmn_er3d clr_stack3 both_h vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* next to the output
xmp_r3c clr_n both_d clr_stack3 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* arming
* After a preset the detector waits for an rst edge (pending), then for trip_b high (seen), then for
* trip_b to fall (armed). trip_b falls on the rxc edge of the same bit, so a trip_b that belongs to the
* bit before the arming edge, which comes after that edge when 2*tau > T, is never compared.
* trip_b inverted, minimum
xmn_a0 trip_b_n trip_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pfet of the inverter
xmp_a0 trip_b_n trip_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pending = nor(preset, pending_b), minimum logic
xmn_a1a pending preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nor pull-down on pending_b
xmn_a1b pending pending_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* series pfet of the nor
xmp_a1a pending_stack preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* empties pending_stack while preset is high, so that the node cannot float above vdd
xmn_ea1a pending_stack preset vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* series pfet of the nor
xmp_a1b pending pending_b pending_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pending_b = nor(rst, pending)
xmn_a2a pending_b rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nor pull-down on pending
xmn_a2b pending_b pending vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* series pfet of the nor
xmp_a2a pending_b_stack rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* empties pending_b_stack while rst is high, so that the node cannot float above vdd
xmn_ea2a pending_b_stack rst vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* series pfet of the nor
xmp_a2b pending_b pending pending_b_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* set_seen = nor(pending_b, trip_b_n)
xmn_a3a set_seen pending_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nor pull-down on trip_b_n
xmn_a3b set_seen trip_b_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* series pfet of the nor
xmp_a3a set_seen_stack pending_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* empties set_seen_stack while pending_b is high, so that the node cannot float above vdd
xmn_ea3a set_seen_stack pending_b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* series pfet of the nor
xmp_a3b set_seen trip_b_n set_seen_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* seen = nor(preset, seen_b)
xmn_a4a seen preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nor pull-down on seen_b
xmn_a4b seen seen_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* series pfet of the nor
xmp_a4a seen_stack preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* empties seen_stack while preset is high, so that the node cannot float above vdd
xmn_ea4a seen_stack preset vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* series pfet of the nor
xmp_a4b seen seen_b seen_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* seen_b = nor(set_seen, seen)
xmn_a5a seen_b set_seen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nor pull-down on seen
xmn_a5b seen_b seen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* series pfet of the nor
xmp_a5a seen_b_stack set_seen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* empties seen_b_stack while set_seen is high, so that the node cannot float above vdd
xmn_ea5a seen_b_stack set_seen vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* series pfet of the nor
xmp_a5b seen_b seen seen_b_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* set_armed = nor(seen_b, trip_b)
xmn_a6a set_armed seen_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nor pull-down on trip_b
xmn_a6b set_armed trip_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* series pfet of the nor
xmp_a6a set_armed_stack seen_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* empties set_armed_stack while seen_b is high, so that the node cannot float above vdd
xmn_ea6a set_armed_stack seen_b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* series pfet of the nor
xmp_a6b set_armed trip_b set_armed_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* armed = nor(preset, armed_b)
xmn_a7a armed preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nor pull-down on armed_b
xmn_a7b armed armed_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* series pfet of the nor
xmp_a7a armed_stack preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* empties armed_stack while preset is high, so that the node cannot float above vdd
xmn_ea7a armed_stack preset vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* series pfet of the nor
xmp_a7b armed armed_b armed_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* armed_b = nor(set_armed, armed)
xmn_a8a armed_b set_armed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nor pull-down on armed
xmn_a8b armed_b armed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* series pfet of the nor
xmp_a8a armed_b_stack set_armed vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* empties armed_b_stack while set_armed is high, so that the node cannot float above vdd
xmn_ea8a armed_b_stack set_armed vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* series pfet of the nor
xmp_a8b armed_b armed armed_b_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* charge pump
* Each source stays on and is steered either into ctl or to the far rail, so it never leaves
* saturation. Its drain node then meets ctl from vdd on one side and from vss on the other, and the
* two charges cancel where ctl sits near VDD/2.
* up_n and dn_n, minimum inverters
xmn_q1 up_n up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pfet of the up inverter
xmp_q1 up_n up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* nfet of the down inverter
xmn_q2 dn_n dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pfet of the down inverter
xmp_q2 dn_n dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pump reference, alpha*(I + c*I_net/2), alpha 0.08 and c about 1.5
* A pump current of alpha*I gives a loop gain K = T*Gm*alpha/Cl that follows 1/(1 + x), so it spans the
* whole T/RC spread of 2.7 and more. Adding part of I_net = 2*(I_1 - I_t) flattens it over x from
* -0.41 to 0.64. The sum stays positive down to x = -0.6, beyond the range the loop needs.
* alpha*I: copy of xmn_d at its L. W 1 keeps alpha within 3% of typical at both RC ends and 10% at
* the others (W 0.5: 15%), and it adds little to ib's capacitance.
xmn_pic pump_i ib pump_i_foot vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* enable of the copy, because ib is live in the ratiometric mode
xmn_pie pump_i_foot on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pfet diode of alpha*I; lvt for headroom
xmp_pid pump_i pump_i vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ties it to vdd while off
xmp_pio pump_i on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* alpha*I into pump_ref, matched to xmp_pid
xmp_pis pump_ref pump_i vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* alpha*I_1 into pump_ref, about 0.11 of xmp_ld; the narrow copy carries more than its W ratio, and
* more still at low current, so the weight is set a little above alpha to reach c = 1.5 at the fast end.
xmp_pas pump_ref drain1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.9 l=1 nf=1 ad=0.841 as=0.841 pd=6.38 ps=6.38
* alpha*I_t out of pump_ref; W 3.55 matches xmp_pas at x = 0 within 5% of the pump at tt and both RC ends
xmn_pts pump_ref tail_gate vss vss sky130_fd_pr__nfet_01v8 w=3.55 l=2 nf=1 ad=1.0295 as=1.0295 pd=7.68 ps=7.68
* diode of the sum, 0.8 uA at typical
xmn_prd pump_ref pump_ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ties it to vss while off
xmn_pro pump_ref on_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* down source, matched to xmn_prd
xmn_dnc dn_source pump_ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Down switch into ctl, nfet side. L 0.35, because at L 0.15 the off switch from the parked source
* leaked 6 nA into ctl at ff, 125 C, which moved the locked edge by 4 ns at T = 600 ns.
xmn_dns ctl dn dn_source vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pfet side, so the switch conducts over the whole range of ctl
xmp_dns ctl dn_n dn_source vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* parks the down source at vdd between pulses
xmp_dnp dn_source dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* up reference, matched to xmn_prd
xmn_upc up_ref pump_ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* up diode; lvt and 0.4 uA/um so the up source stays saturated with ctl 0.3 V under vdd at ss, 1.62 V
xmp_upd up_ref up_ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ties the up gates to vdd while off
xmp_upo up_ref on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* up source, matched to xmp_upd
xmp_ups up_source up_ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* up switch into ctl, pfet side, L 0.35 as the down switch
xmp_uss ctl up_n up_source vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nfet side
xmn_uss ctl up up_source vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* parks the up source at vss between pulses
xmn_usp up_source up_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* idle timeout
* The ramp is reset to vdd by every rst pulse and discharged by 1/40 of rx_bias's copy, so it crosses
* vref 4.5 to 5.5 ratiometric delays after the last edge at every corner.
* latch clear = rst or off; timeout_reset_n = nor(rst, on_n), minimum logic
xmn_t1a timeout_reset_n rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nor pull-down on on_n
xmn_t1b timeout_reset_n on_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* series pfet of the nor
xmp_t1a timeout_reset_stack on_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* empties timeout_reset_stack while on_n is high, so that the node cannot float above vdd
xmn_et1a timeout_reset_stack on_n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* series pfet on rst, next to the output
xmp_t1b timeout_reset_n rst timeout_reset_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* timeout_reset, minimum inverter
xmn_t2 timeout_reset timeout_reset_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pfet of the inverter
xmp_t2 timeout_reset timeout_reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* The ramp is also held at vdd once timed out. Left to run down, it took the discharge copy into
* triode, and that copy's channel charge would kick ib at the first edge of the next frame. The
* comparator then only ever recovers while the latch holds.
* ramp_reset_n = nor(timeout_reset, timed_out), pfets doubled against the stack, it drives the reset switch
xmn_t7a ramp_reset_n timeout_reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nor pull-down on timed_out
xmn_t7b ramp_reset_n timed_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* series pfet of the nor
xmp_t7a ramp_reset_stack timed_out vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* empties ramp_reset_stack while timed_out is high, so that the node cannot float above vdd
xmn_et7a ramp_reset_stack timed_out vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* series pfet on timeout_reset, next to the output
xmp_t7b ramp_reset_n timeout_reset ramp_reset_stack vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* ramp capacitor
xcto timeout_ramp vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
* reset switch, recharges the ramp from vss within a 5 ns pulse
xmp_tos timeout_ramp ramp_reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Discharge, 1/40 of rx_bias's copy through the tail diode, so it never depends on the loop. From I
* it stopped when a down pulse left hanging after the last edge took I to zero at ff, -40 C.
xmn_tod timeout_ramp tail_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* comparator tail, 1/40 of rx_bias's copy
xmn_tct compare_tail tail_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Holds the tail against the ramp's reset edge. While the ramp is above vref, the ramp side of the pair
* ties compare_out to the tail, and without this capacitor the reset edge lifted both to 0.93 V
* (ff, 1.98 V, -40 C), past the inverter, and the timeout set as rst ended, 600 ns after an edge.
xctc compare_tail vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* pair, lvt for headroom at 1.62 V; its offset moves the timeout by a few ns only
xmn_tci compare_out timeout_ramp compare_tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* vref side
xmn_tcr compare_mirror vref compare_tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mirror diode
xmp_tcd compare_mirror compare_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* mirror output; compare_out rises once the ramp is below vref
xmp_tco compare_out compare_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* square up, minimum inverters
xmn_t3 compare_n compare_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pfet of the first inverter
xmp_t3 compare_n compare_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* second inverter
xmn_t4 timeout_trip compare_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pfet of the second inverter
xmp_t4 timeout_trip compare_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* timed_out = nor(timeout_reset, timed_out_b), cleared by rst and while off, minimum logic
xmn_t5a timed_out timeout_reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nor pull-down on timed_out_b
xmn_t5b timed_out timed_out_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* series pfet of the nor
xmp_t5a timed_out_stack timeout_reset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* empties timed_out_stack while timeout_reset is high, so that the node cannot float above vdd
xmn_et5a timed_out_stack timeout_reset vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* series pfet of the nor
xmp_t5b timed_out timed_out_b timed_out_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* timed_out_b = nor(timeout_trip, timed_out)
xmn_t6a timed_out_b timeout_trip vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nor pull-down on timed_out
xmn_t6b timed_out_b timed_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* series pfet of the nor
xmp_t6a timed_out_b_stack timeout_trip vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* empties timed_out_b_stack while timeout_trip is high, so that the node cannot float above vdd
xmn_et6a timed_out_b_stack timeout_trip vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* series pfet of the nor
xmp_t6b timed_out_b timed_out timed_out_b_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wire estimates
cw_ctl ctl vss 5f
cw_on on vss 5f
cw_preset preset vss 3f
cw_clr clr_n vss 3f
cw_up up vss 2f
cw_dn dn vss 2f
cw_ramp timeout_ramp vss 3f
cw_tail_gate tail_gate vss 3f
cw_drain1 drain1 vss 3f
.ends rx_lock
