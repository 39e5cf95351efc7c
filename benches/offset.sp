input-referred offset and hysteresis of amplifier plus slicer

.include $ROOT/circuits/rx_afe.spice

* supply and enable
vdd vdd 0 {vdd}
xenbuf vdd 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* cable: 100 kHz triangle of 80 mVpp around its level, from 50 ohm
* Start the triangle at its mean so that the coupling settles from its own level.
vcable cable_src 0 ac 1 pwl(0 {vcable} 2.5u {vcable+0.04} 7.5u {vcable-0.04} 10u {vcable}) r=0
rsource cable_src cable 50

* receiver and its output loads
xdut vdd 0 en 0 cable rxd rxc rxd_late line_idle rx_afe
clidle line_idle 0 5f
xrxdload rxd 0 0 vdd vdd rxd_b sky130_fd_sc_hd__inv_1
xlateload rxd_late 0 0 vdd vdd late_b sky130_fd_sc_hd__buf_1
xrxcload rxc 0 0 vdd vdd rxc_b sky130_fd_sc_hd__inv_1

* logic threshold for the edge times
bhalf half 0 v={vdd/2}

* A latch that a short pulse clears can flip inside one long step at the default trtol of 7
.options trtol=1

.control
set num_threads=1
save v(cable) v(xdut.aout) v(rxd) v(half)

* settle five periods, then measure two
tran 5n 70u 0 20n

* preset every figure so that a failed measure shows
let big = 1e9
let trip_low1 = big
let trip_low2 = big
let trip_high1 = big
let trip_high2 = big
let aout_mean = big
let aout_peak = big
let aout_valley = big
let cable_peak = big
let cable_valley = big

* aout at each rxd edge, and its mean over whole periods
meas tran trip_low1 find v(xdut.aout) when v(rxd)=v(half) rise=1 from=50u
meas tran trip_low2 find v(xdut.aout) when v(rxd)=v(half) rise=2 from=50u
meas tran trip_high1 find v(xdut.aout) when v(rxd)=v(half) fall=1 from=50u
meas tran trip_high2 find v(xdut.aout) when v(rxd)=v(half) fall=2 from=50u
meas tran aout_mean avg v(xdut.aout) from=50u to=70u

* gain from the triangle's corners
meas tran aout_peak find v(xdut.aout) at=62.5u
meas tran aout_valley find v(xdut.aout) at=67.5u
meas tran cable_peak find v(cable) at=62.5u
meas tran cable_valley find v(cable) at=67.5u

let found = trip_low1 lt big and trip_low2 lt big and trip_high1 lt big and trip_high2 lt big
let found = found and aout_mean lt big and aout_peak lt big and aout_valley lt big
let found = found and cable_peak lt big and cable_valley lt big
if found
  let triangle_gain = (aout_peak - aout_valley)/(cable_peak - cable_valley)
  let trip_low = (trip_low1 + trip_low2)/2
  let trip_high = (trip_high1 + trip_high2)/2
  let shift = (trip_low + trip_high)/2 - aout_mean
  let width = trip_high - trip_low
  print triangle_gain
else
  echo "an rxd edge or a level was not found, no offset or hysteresis"
  quit 1
end

* refer by the in-band gain at 1 MHz, where the bits live; the triangle's own gain is
* lowered by the coupling corner
ac lin 1 1meg 1meg
let gain = mag(v(xdut.aout)/v(cable))
let offset_mv = -1000 * tran1.shift / gain
let hysteresis_mv = 1000 * tran1.width / gain
print gain
print offset_mv hysteresis_mv
.endc
.end
