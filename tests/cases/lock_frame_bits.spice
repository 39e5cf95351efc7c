* Period-locked mode from a settled front end: 32 zeros, start bit, 32 mixed bits
* Written by python/write_stimuli.py; do not edit
* 65 bits at 1 V from 2000 ns (the bench scales them to 200 mVpp): 00000000000000000000000000000000100111010011011001001111001010001
.subckt lock_frame_bits out base
v1 out base pwl(
+ 0.0n 0.0000
+ 2000.0n 0.0000
+ 2005.0n 1.0000
+ 2125.0n 1.0000
+ 2130.0n 0.0000
+ 2500.0n 0.0000
+ 2505.0n 1.0000
+ 2625.0n 1.0000
+ 2630.0n 0.0000
+ 3000.0n 0.0000
+ 3005.0n 1.0000
+ 3125.0n 1.0000
+ 3130.0n 0.0000
+ 3500.0n 0.0000
+ 3505.0n 1.0000
+ 3625.0n 1.0000
+ 3630.0n 0.0000
+ 4000.0n 0.0000
+ 4005.0n 1.0000
+ 4125.0n 1.0000
+ 4130.0n 0.0000
+ 4500.0n 0.0000
+ 4505.0n 1.0000
+ 4625.0n 1.0000
+ 4630.0n 0.0000
+ 5000.0n 0.0000
+ 5005.0n 1.0000
+ 5125.0n 1.0000
+ 5130.0n 0.0000
+ 5500.0n 0.0000
+ 5505.0n 1.0000
+ 5625.0n 1.0000
+ 5630.0n 0.0000
+ 6000.0n 0.0000
+ 6005.0n 1.0000
+ 6125.0n 1.0000
+ 6130.0n 0.0000
+ 6500.0n 0.0000
+ 6505.0n 1.0000
+ 6625.0n 1.0000
+ 6630.0n 0.0000
+ 7000.0n 0.0000
+ 7005.0n 1.0000
+ 7125.0n 1.0000
+ 7130.0n 0.0000
+ 7500.0n 0.0000
+ 7505.0n 1.0000
+ 7625.0n 1.0000
+ 7630.0n 0.0000
+ 8000.0n 0.0000
+ 8005.0n 1.0000
+ 8125.0n 1.0000
+ 8130.0n 0.0000
+ 8500.0n 0.0000
+ 8505.0n 1.0000
+ 8625.0n 1.0000
+ 8630.0n 0.0000
+ 9000.0n 0.0000
+ 9005.0n 1.0000
+ 9125.0n 1.0000
+ 9130.0n 0.0000
+ 9500.0n 0.0000
+ 9505.0n 1.0000
+ 9625.0n 1.0000
+ 9630.0n 0.0000
+ 10000.0n 0.0000
+ 10005.0n 1.0000
+ 10125.0n 1.0000
+ 10130.0n 0.0000
+ 10500.0n 0.0000
+ 10505.0n 1.0000
+ 10625.0n 1.0000
+ 10630.0n 0.0000
+ 11000.0n 0.0000
+ 11005.0n 1.0000
+ 11125.0n 1.0000
+ 11130.0n 0.0000
+ 11500.0n 0.0000
+ 11505.0n 1.0000
+ 11625.0n 1.0000
+ 11630.0n 0.0000
+ 12000.0n 0.0000
+ 12005.0n 1.0000
+ 12125.0n 1.0000
+ 12130.0n 0.0000
+ 12500.0n 0.0000
+ 12505.0n 1.0000
+ 12625.0n 1.0000
+ 12630.0n 0.0000
+ 13000.0n 0.0000
+ 13005.0n 1.0000
+ 13125.0n 1.0000
+ 13130.0n 0.0000
+ 13500.0n 0.0000
+ 13505.0n 1.0000
+ 13625.0n 1.0000
+ 13630.0n 0.0000
+ 14000.0n 0.0000
+ 14005.0n 1.0000
+ 14125.0n 1.0000
+ 14130.0n 0.0000
+ 14500.0n 0.0000
+ 14505.0n 1.0000
+ 14625.0n 1.0000
+ 14630.0n 0.0000
+ 15000.0n 0.0000
+ 15005.0n 1.0000
+ 15125.0n 1.0000
+ 15130.0n 0.0000
+ 15500.0n 0.0000
+ 15505.0n 1.0000
+ 15625.0n 1.0000
+ 15630.0n 0.0000
+ 16000.0n 0.0000
+ 16005.0n 1.0000
+ 16125.0n 1.0000
+ 16130.0n 0.0000
+ 16500.0n 0.0000
+ 16505.0n 1.0000
+ 16625.0n 1.0000
+ 16630.0n 0.0000
+ 17000.0n 0.0000
+ 17005.0n 1.0000
+ 17125.0n 1.0000
+ 17130.0n 0.0000
+ 17500.0n 0.0000
+ 17505.0n 1.0000
+ 17625.0n 1.0000
+ 17630.0n 0.0000
+ 18000.0n 0.0000
+ 18005.0n 1.0000
+ 18375.0n 1.0000
+ 18380.0n 0.0000
+ 18500.0n 0.0000
+ 18505.0n 1.0000
+ 18625.0n 1.0000
+ 18630.0n 0.0000
+ 19000.0n 0.0000
+ 19005.0n 1.0000
+ 19125.0n 1.0000
+ 19130.0n 0.0000
+ 19500.0n 0.0000
+ 19505.0n 1.0000
+ 19875.0n 1.0000
+ 19880.0n 0.0000
+ 20000.0n 0.0000
+ 20005.0n 1.0000
+ 20375.0n 1.0000
+ 20380.0n 0.0000
+ 20500.0n 0.0000
+ 20505.0n 1.0000
+ 20875.0n 1.0000
+ 20880.0n 0.0000
+ 21000.0n 0.0000
+ 21005.0n 1.0000
+ 21125.0n 1.0000
+ 21130.0n 0.0000
+ 21500.0n 0.0000
+ 21505.0n 1.0000
+ 21875.0n 1.0000
+ 21880.0n 0.0000
+ 22000.0n 0.0000
+ 22005.0n 1.0000
+ 22125.0n 1.0000
+ 22130.0n 0.0000
+ 22500.0n 0.0000
+ 22505.0n 1.0000
+ 22625.0n 1.0000
+ 22630.0n 0.0000
+ 23000.0n 0.0000
+ 23005.0n 1.0000
+ 23375.0n 1.0000
+ 23380.0n 0.0000
+ 23500.0n 0.0000
+ 23505.0n 1.0000
+ 23875.0n 1.0000
+ 23880.0n 0.0000
+ 24000.0n 0.0000
+ 24005.0n 1.0000
+ 24125.0n 1.0000
+ 24130.0n 0.0000
+ 24500.0n 0.0000
+ 24505.0n 1.0000
+ 24875.0n 1.0000
+ 24880.0n 0.0000
+ 25000.0n 0.0000
+ 25005.0n 1.0000
+ 25375.0n 1.0000
+ 25380.0n 0.0000
+ 25500.0n 0.0000
+ 25505.0n 1.0000
+ 25625.0n 1.0000
+ 25630.0n 0.0000
+ 26000.0n 0.0000
+ 26005.0n 1.0000
+ 26125.0n 1.0000
+ 26130.0n 0.0000
+ 26500.0n 0.0000
+ 26505.0n 1.0000
+ 26875.0n 1.0000
+ 26880.0n 0.0000
+ 27000.0n 0.0000
+ 27005.0n 1.0000
+ 27125.0n 1.0000
+ 27130.0n 0.0000
+ 27500.0n 0.0000
+ 27505.0n 1.0000
+ 27625.0n 1.0000
+ 27630.0n 0.0000
+ 28000.0n 0.0000
+ 28005.0n 1.0000
+ 28375.0n 1.0000
+ 28380.0n 0.0000
+ 28500.0n 0.0000
+ 28505.0n 1.0000
+ 28875.0n 1.0000
+ 28880.0n 0.0000
+ 29000.0n 0.0000
+ 29005.0n 1.0000
+ 29375.0n 1.0000
+ 29380.0n 0.0000
+ 29500.0n 0.0000
+ 29505.0n 1.0000
+ 29875.0n 1.0000
+ 29880.0n 0.0000
+ 30000.0n 0.0000
+ 30005.0n 1.0000
+ 30125.0n 1.0000
+ 30130.0n 0.0000
+ 30500.0n 0.0000
+ 30505.0n 1.0000
+ 30625.0n 1.0000
+ 30630.0n 0.0000
+ 31000.0n 0.0000
+ 31005.0n 1.0000
+ 31375.0n 1.0000
+ 31380.0n 0.0000
+ 31500.0n 0.0000
+ 31505.0n 1.0000
+ 31625.0n 1.0000
+ 31630.0n 0.0000
+ 32000.0n 0.0000
+ 32005.0n 1.0000
+ 32375.0n 1.0000
+ 32380.0n 0.0000
+ 32500.0n 0.0000
+ 32505.0n 1.0000
+ 32625.0n 1.0000
+ 32630.0n 0.0000
+ 33000.0n 0.0000
+ 33005.0n 1.0000
+ 33125.0n 1.0000
+ 33130.0n 0.0000
+ 33500.0n 0.0000
+ 33505.0n 1.0000
+ 33625.0n 1.0000
+ 33630.0n 0.0000
+ 34000.0n 0.0000
+ 34005.0n 1.0000
+ 34375.0n 1.0000
+ 34380.0n 0.0000
+ )
.ends lock_frame_bits
