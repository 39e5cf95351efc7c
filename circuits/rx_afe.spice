* rx_afe
.subckt rx_afe vdd vss en track cable rxd rxc rxd_late line_idle

* reference and bias
xref vdd vss en vref rx_ref
xota vdd vss en fb vref gate ib_ota rx_bias_ota
xbias vdd vss en gate fb ib_ota ib_amp ib_slc ib_tmr ib_lck kick rx_bias

* data path
xin cable sum aout vdd vss en kick rx_input
xamp vdd vss en vref sum aout ib_amp rx_amp
xslc vdd vss en vref aout rxd ib_slc rx_slicer

* clock recovery
xedge vdd vss rxd rst rxd_late rx_edge
xtmr vdd vss en track rst vref ib_tmr rxc trip_b line_idle rx_timer
xlock vdd vss en track kick rst trip_b vref ib_tmr ib_lck rx_lock

* wire estimates
cw_vref vref vss 20f

cw_aout aout vss 10f
cw_rxd rxd vss 10f
cw_rst rst vss 5f
cw_late rxd_late vss 5f
cw_line_idle line_idle vss 5f
cw_gate gate vss 3f
cw_fb fb vss 3f
cw_kick kick vss 5f
cw_trip_b trip_b vss 5f
cw_ib_lck ib_lck vss 3f
.ends rx_afe
