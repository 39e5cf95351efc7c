systematic offset of the drawn matched pairs from the kit's diffusion-edge (LOD) parameters

* Magic's extraction carries no sa or sb, so no extracted run sees the stress of the diffusion's
* ends. layout/rx_amp.py and layout/rx_slicer.py write every finger of each matched pair with its
* drawn sa, sb, ad, as, pd and ps, one subcircuit a side; each finger is its own kit device.
.include $ROOT/build/layout/rx_amp_lod.spice
.include $ROOT/build/layout/rx_slicer_lod.spice

* Each side is held at its pair's operating point by a servo: the drain current is forced, the
* drain is held at its operating voltage by a high-gain source on the gate, and the source and
* body sit at theirs. The gate voltages of the two sides then differ only by what the drawn
* geometry does. The voltages are those of the cells themselves (extracted in a sign-off run)
* at their balanced point: the amplifier a unity follower of vref = vdd/2, the slicer with both
* inputs at vref, each with 10 uA into ib. The currents are those of the schematic's op at tt:
*   rx_amp:    pair and load 13.46 uA a side
*   rx_slicer: pair 9.79 uA a side, diode loads 4.83 uA, cross-coupled loads 4.96 uA,
*              gain stage and its mirror 2.66 uA
vdd vdd 0 {vdd}
ven en 0 {vdd}
vref vref 0 {vdd/2}
iamp vdd iba 10u
islc vdd ibs 10u
xamp vdd 0 en vref aout aout iba rx_amp
xslc vdd 0 en vref vref rxd ibs rx_slicer

* kscale scales every forced current, for gm by a 1% step.
vkscale kscale 0 1

* rx_amp input pair (a = xm1 on inn, b = xm2 on inp)
vamp_in_s amp_in_s 0 0.293
vamp_in_d amp_in_dref 0 0.631
vamp_in_g amp_in_gref 0 0.9
xamp_in_a amp_in_da amp_in_ga amp_in_s 0 rx_amp_in_a
xamp_in_b amp_in_db amp_in_gb amp_in_s 0 rx_amp_in_b
bamp_in_ia 0 amp_in_da i=13.46u*v(kscale)
bamp_in_ib 0 amp_in_db i=13.46u*v(kscale)
eamp_in_a amp_in_ga amp_in_gref amp_in_da amp_in_dref 1e4
eamp_in_b amp_in_gb amp_in_gref amp_in_db amp_in_dref 1e4

* rx_amp load (a = xm3, diode, b = xm4)
vamp_load_d amp_load_dref 0 0.631
xamp_load_a amp_load_da amp_load_ga vdd vdd rx_amp_load_a
xamp_load_b amp_load_db amp_load_gb vdd vdd rx_amp_load_b
bamp_load_ia amp_load_da 0 i=13.46u*v(kscale)
bamp_load_ib amp_load_db 0 i=13.46u*v(kscale)
eamp_load_a amp_load_ga amp_load_dref amp_load_da amp_load_dref 1e4
eamp_load_b amp_load_gb amp_load_dref amp_load_db amp_load_dref 1e4

* rx_slicer input pair (a = xm1 on inp, b = xm2 on inn)
vslc_in_s slc_in_s 0 0.3065
vslc_in_d slc_in_dref 0 0.7054
vslc_in_g slc_in_gref 0 0.9
xslc_in_a slc_in_da slc_in_ga slc_in_s 0 rx_slicer_in_a
xslc_in_b slc_in_db slc_in_gb slc_in_s 0 rx_slicer_in_b
bslc_in_ia 0 slc_in_da i=9.79u*v(kscale)
bslc_in_ib 0 slc_in_db i=9.79u*v(kscale)
eslc_in_a slc_in_ga slc_in_gref slc_in_da slc_in_dref 1e4
eslc_in_b slc_in_gb slc_in_gref slc_in_db slc_in_dref 1e4

* rx_slicer diode loads (a = xm3, b = xm4)
vslc_load_d slc_load_dref 0 0.7054
xslc_load_a slc_load_da slc_load_ga vdd vdd rx_slicer_load_a
xslc_load_b slc_load_db slc_load_gb vdd vdd rx_slicer_load_b
bslc_load_ia slc_load_da 0 i=4.83u*v(kscale)
bslc_load_ib slc_load_db 0 i=4.83u*v(kscale)
eslc_load_a slc_load_ga slc_load_dref slc_load_da slc_load_dref 1e4
eslc_load_b slc_load_gb slc_load_dref slc_load_db slc_load_dref 1e4

* rx_slicer cross-coupled loads (a = xm6, b = xm7)
xslc_cross_a slc_cross_da slc_cross_ga vdd vdd rx_slicer_cross_a
xslc_cross_b slc_cross_db slc_cross_gb vdd vdd rx_slicer_cross_b
bslc_cross_ia slc_cross_da 0 i=4.96u*v(kscale)
bslc_cross_ib slc_cross_db 0 i=4.96u*v(kscale)
eslc_cross_a slc_cross_ga slc_load_dref slc_cross_da slc_load_dref 1e4
eslc_cross_b slc_cross_gb slc_load_dref slc_cross_db slc_load_dref 1e4

* rx_slicer gain stage (a = xm8, b = xm9), drains at 0.676 V
vslc_gain_d slc_gain_dref 0 0.676
xslc_gain_a slc_gain_da slc_gain_ga vdd vdd rx_slicer_gain_a
xslc_gain_b slc_gain_db slc_gain_gb vdd vdd rx_slicer_gain_b
bslc_gain_ia slc_gain_da 0 i=2.66u*v(kscale)
bslc_gain_ib slc_gain_db 0 i=2.66u*v(kscale)
eslc_gain_a slc_gain_ga slc_load_dref slc_gain_da slc_gain_dref 1e4
eslc_gain_b slc_gain_gb slc_load_dref slc_gain_db slc_gain_dref 1e4

* rx_slicer mirror (a = xm10, diode, b = xm11)
xslc_mirror_a slc_mirror_da slc_mirror_ga 0 0 rx_slicer_mirror_a
xslc_mirror_b slc_mirror_db slc_mirror_gb 0 0 rx_slicer_mirror_b
bslc_mirror_ia 0 slc_mirror_da i=2.66u*v(kscale)
bslc_mirror_ib 0 slc_mirror_db i=2.66u*v(kscale)
eslc_mirror_a slc_mirror_ga slc_gain_dref slc_mirror_da slc_gain_dref 1e4
eslc_mirror_b slc_mirror_gb slc_gain_dref slc_mirror_db slc_gain_dref 1e4

.control
set num_threads=1
op
* the cells' own voltages at their balanced point
let t_amp = v(xamp.tail)
let d_amp = (v(xamp.d1) + v(xamp.d2)) / 2
let t_slc = v(xslc.tail)
let d_slc = (v(xslc.da) + v(xslc.db)) / 2
let o_slc = (v(xslc.dc) + v(xslc.dout)) / 2
print t_amp d_amp t_slc d_slc o_slc v(xslc.da) v(xslc.db) v(aout)
alter vamp_in_s dc=$&t_amp
alter vamp_in_d dc=$&d_amp
alter vamp_load_d dc=$&d_amp
alter vslc_in_s dc=$&t_slc
alter vslc_in_d dc=$&d_slc
alter vslc_load_d dc=$&d_slc
alter vslc_gain_d dc=$&o_slc
op
let amp_in = v(amp_in_ga) - v(amp_in_gb)
let amp_load = v(amp_load_ga) - v(amp_load_gb)
let slc_in = v(slc_in_ga) - v(slc_in_gb)
let slc_load = v(slc_load_ga) - v(slc_load_gb)
let slc_cross = v(slc_cross_ga) - v(slc_cross_gb)
let slc_gain = v(slc_gain_ga) - v(slc_gain_gb)
let slc_mirror = v(slc_mirror_ga) - v(slc_mirror_gb)
let g_amp_in = v(amp_in_ga)
let g_amp_load = v(amp_load_ga)
let g_slc_in = v(slc_in_ga)
let g_slc_load = v(slc_load_ga)
let g_slc_cross = v(slc_cross_ga)
let g_slc_gain = v(slc_gain_ga)
let g_slc_mirror = v(slc_mirror_ga)
print v(amp_in_da) v(amp_load_da) v(slc_in_da) v(slc_mirror_da)
print g_amp_in g_amp_load g_slc_in g_slc_load g_slc_cross g_slc_gain g_slc_mirror

* gm of each side a from a 1% step of every forced current
alter vkscale dc=1.01
op
let gm_amp_in = 0.01 * 13.46u / abs(v(amp_in_ga) - op2.g_amp_in)
let gm_amp_load = 0.01 * 13.46u / abs(v(amp_load_ga) - op2.g_amp_load)
let gm_slc_in = 0.01 * 9.79u / abs(v(slc_in_ga) - op2.g_slc_in)
let gm_slc_load = 0.01 * 4.83u / abs(v(slc_load_ga) - op2.g_slc_load)
let gm_slc_cross = 0.01 * 4.96u / abs(v(slc_cross_ga) - op2.g_slc_cross)
let gm_slc_gain = 0.01 * 2.66u / abs(v(slc_gain_ga) - op2.g_slc_gain)
let gm_slc_mirror = 0.01 * 2.66u / abs(v(slc_mirror_ga) - op2.g_slc_mirror)
print gm_amp_in gm_amp_load gm_slc_in gm_slc_load gm_slc_cross gm_slc_gain gm_slc_mirror

* Input-referred, in mV: a pair's own gate-voltage difference (side a minus side b); a load's
* difference times gm_load / gm_in of its cell's pair, the current error it makes referred to the
* input. The slicer's gain stage and mirror are referred the same way, which ignores the first
* stage's gain in front of them and so overstates them.
let amp_in_mv = 1000 * op2.amp_in
let amp_load_mv = 1000 * op2.amp_load * gm_amp_load / gm_amp_in
let slc_in_mv = 1000 * op2.slc_in
let slc_load_mv = 1000 * op2.slc_load * gm_slc_load / gm_slc_in
let slc_cross_mv = 1000 * op2.slc_cross * gm_slc_cross / gm_slc_in
let slc_gain_mv = 1000 * op2.slc_gain * gm_slc_gain / gm_slc_in
let slc_mirror_mv = 1000 * op2.slc_mirror * gm_slc_mirror / gm_slc_in
print amp_in_mv amp_load_mv slc_in_mv slc_load_mv slc_cross_mv slc_gain_mv slc_mirror_mv
.endc
.end
