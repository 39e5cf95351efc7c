* Timing run: 32 zeros, 32 mixed bits, a run of 32 ones and a run of 32 zeros
* Written by python/write_stimuli.py; do not edit
* 128 bits at 1 V from 1000 ns (the bench scales them to 200 mVpp): 00000000000000000000000000000000110100101010011000011111000011001111111111111111111111111111111100000000000000000000000000000000
.subckt timing_bits out base
v1 out base pwl(
+ 0.0n 0.0000
+ 1000.0n 0.0000
+ 1005.0n 1.0000
+ 1125.0n 1.0000
+ 1130.0n 0.0000
+ 1500.0n 0.0000
+ 1505.0n 1.0000
+ 1625.0n 1.0000
+ 1630.0n 0.0000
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
+ 17375.0n 1.0000
+ 17380.0n 0.0000
+ 17500.0n 0.0000
+ 17505.0n 1.0000
+ 17875.0n 1.0000
+ 17880.0n 0.0000
+ 18000.0n 0.0000
+ 18005.0n 1.0000
+ 18125.0n 1.0000
+ 18130.0n 0.0000
+ 18500.0n 0.0000
+ 18505.0n 1.0000
+ 18875.0n 1.0000
+ 18880.0n 0.0000
+ 19000.0n 0.0000
+ 19005.0n 1.0000
+ 19125.0n 1.0000
+ 19130.0n 0.0000
+ 19500.0n 0.0000
+ 19505.0n 1.0000
+ 19625.0n 1.0000
+ 19630.0n 0.0000
+ 20000.0n 0.0000
+ 20005.0n 1.0000
+ 20375.0n 1.0000
+ 20380.0n 0.0000
+ 20500.0n 0.0000
+ 20505.0n 1.0000
+ 20625.0n 1.0000
+ 20630.0n 0.0000
+ 21000.0n 0.0000
+ 21005.0n 1.0000
+ 21375.0n 1.0000
+ 21380.0n 0.0000
+ 21500.0n 0.0000
+ 21505.0n 1.0000
+ 21625.0n 1.0000
+ 21630.0n 0.0000
+ 22000.0n 0.0000
+ 22005.0n 1.0000
+ 22375.0n 1.0000
+ 22380.0n 0.0000
+ 22500.0n 0.0000
+ 22505.0n 1.0000
+ 22625.0n 1.0000
+ 22630.0n 0.0000
+ 23000.0n 0.0000
+ 23005.0n 1.0000
+ 23125.0n 1.0000
+ 23130.0n 0.0000
+ 23500.0n 0.0000
+ 23505.0n 1.0000
+ 23875.0n 1.0000
+ 23880.0n 0.0000
+ 24000.0n 0.0000
+ 24005.0n 1.0000
+ 24375.0n 1.0000
+ 24380.0n 0.0000
+ 24500.0n 0.0000
+ 24505.0n 1.0000
+ 24625.0n 1.0000
+ 24630.0n 0.0000
+ 25000.0n 0.0000
+ 25005.0n 1.0000
+ 25125.0n 1.0000
+ 25130.0n 0.0000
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
+ 27375.0n 1.0000
+ 27380.0n 0.0000
+ 27500.0n 0.0000
+ 27505.0n 1.0000
+ 27875.0n 1.0000
+ 27880.0n 0.0000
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
+ 29125.0n 1.0000
+ 29130.0n 0.0000
+ 29500.0n 0.0000
+ 29505.0n 1.0000
+ 29625.0n 1.0000
+ 29630.0n 0.0000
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
+ 31875.0n 1.0000
+ 31880.0n 0.0000
+ 32000.0n 0.0000
+ 32005.0n 1.0000
+ 32125.0n 1.0000
+ 32130.0n 0.0000
+ 32500.0n 0.0000
+ 32505.0n 1.0000
+ 32625.0n 1.0000
+ 32630.0n 0.0000
+ 33000.0n 0.0000
+ 33005.0n 1.0000
+ 33375.0n 1.0000
+ 33380.0n 0.0000
+ 33500.0n 0.0000
+ 33505.0n 1.0000
+ 33875.0n 1.0000
+ 33880.0n 0.0000
+ 34000.0n 0.0000
+ 34005.0n 1.0000
+ 34375.0n 1.0000
+ 34380.0n 0.0000
+ 34500.0n 0.0000
+ 34505.0n 1.0000
+ 34875.0n 1.0000
+ 34880.0n 0.0000
+ 35000.0n 0.0000
+ 35005.0n 1.0000
+ 35375.0n 1.0000
+ 35380.0n 0.0000
+ 35500.0n 0.0000
+ 35505.0n 1.0000
+ 35875.0n 1.0000
+ 35880.0n 0.0000
+ 36000.0n 0.0000
+ 36005.0n 1.0000
+ 36375.0n 1.0000
+ 36380.0n 0.0000
+ 36500.0n 0.0000
+ 36505.0n 1.0000
+ 36875.0n 1.0000
+ 36880.0n 0.0000
+ 37000.0n 0.0000
+ 37005.0n 1.0000
+ 37375.0n 1.0000
+ 37380.0n 0.0000
+ 37500.0n 0.0000
+ 37505.0n 1.0000
+ 37875.0n 1.0000
+ 37880.0n 0.0000
+ 38000.0n 0.0000
+ 38005.0n 1.0000
+ 38375.0n 1.0000
+ 38380.0n 0.0000
+ 38500.0n 0.0000
+ 38505.0n 1.0000
+ 38875.0n 1.0000
+ 38880.0n 0.0000
+ 39000.0n 0.0000
+ 39005.0n 1.0000
+ 39375.0n 1.0000
+ 39380.0n 0.0000
+ 39500.0n 0.0000
+ 39505.0n 1.0000
+ 39875.0n 1.0000
+ 39880.0n 0.0000
+ 40000.0n 0.0000
+ 40005.0n 1.0000
+ 40375.0n 1.0000
+ 40380.0n 0.0000
+ 40500.0n 0.0000
+ 40505.0n 1.0000
+ 40875.0n 1.0000
+ 40880.0n 0.0000
+ 41000.0n 0.0000
+ 41005.0n 1.0000
+ 41375.0n 1.0000
+ 41380.0n 0.0000
+ 41500.0n 0.0000
+ 41505.0n 1.0000
+ 41875.0n 1.0000
+ 41880.0n 0.0000
+ 42000.0n 0.0000
+ 42005.0n 1.0000
+ 42375.0n 1.0000
+ 42380.0n 0.0000
+ 42500.0n 0.0000
+ 42505.0n 1.0000
+ 42875.0n 1.0000
+ 42880.0n 0.0000
+ 43000.0n 0.0000
+ 43005.0n 1.0000
+ 43375.0n 1.0000
+ 43380.0n 0.0000
+ 43500.0n 0.0000
+ 43505.0n 1.0000
+ 43875.0n 1.0000
+ 43880.0n 0.0000
+ 44000.0n 0.0000
+ 44005.0n 1.0000
+ 44375.0n 1.0000
+ 44380.0n 0.0000
+ 44500.0n 0.0000
+ 44505.0n 1.0000
+ 44875.0n 1.0000
+ 44880.0n 0.0000
+ 45000.0n 0.0000
+ 45005.0n 1.0000
+ 45375.0n 1.0000
+ 45380.0n 0.0000
+ 45500.0n 0.0000
+ 45505.0n 1.0000
+ 45875.0n 1.0000
+ 45880.0n 0.0000
+ 46000.0n 0.0000
+ 46005.0n 1.0000
+ 46375.0n 1.0000
+ 46380.0n 0.0000
+ 46500.0n 0.0000
+ 46505.0n 1.0000
+ 46875.0n 1.0000
+ 46880.0n 0.0000
+ 47000.0n 0.0000
+ 47005.0n 1.0000
+ 47375.0n 1.0000
+ 47380.0n 0.0000
+ 47500.0n 0.0000
+ 47505.0n 1.0000
+ 47875.0n 1.0000
+ 47880.0n 0.0000
+ 48000.0n 0.0000
+ 48005.0n 1.0000
+ 48375.0n 1.0000
+ 48380.0n 0.0000
+ 48500.0n 0.0000
+ 48505.0n 1.0000
+ 48875.0n 1.0000
+ 48880.0n 0.0000
+ 49000.0n 0.0000
+ 49005.0n 1.0000
+ 49125.0n 1.0000
+ 49130.0n 0.0000
+ 49500.0n 0.0000
+ 49505.0n 1.0000
+ 49625.0n 1.0000
+ 49630.0n 0.0000
+ 50000.0n 0.0000
+ 50005.0n 1.0000
+ 50125.0n 1.0000
+ 50130.0n 0.0000
+ 50500.0n 0.0000
+ 50505.0n 1.0000
+ 50625.0n 1.0000
+ 50630.0n 0.0000
+ 51000.0n 0.0000
+ 51005.0n 1.0000
+ 51125.0n 1.0000
+ 51130.0n 0.0000
+ 51500.0n 0.0000
+ 51505.0n 1.0000
+ 51625.0n 1.0000
+ 51630.0n 0.0000
+ 52000.0n 0.0000
+ 52005.0n 1.0000
+ 52125.0n 1.0000
+ 52130.0n 0.0000
+ 52500.0n 0.0000
+ 52505.0n 1.0000
+ 52625.0n 1.0000
+ 52630.0n 0.0000
+ 53000.0n 0.0000
+ 53005.0n 1.0000
+ 53125.0n 1.0000
+ 53130.0n 0.0000
+ 53500.0n 0.0000
+ 53505.0n 1.0000
+ 53625.0n 1.0000
+ 53630.0n 0.0000
+ 54000.0n 0.0000
+ 54005.0n 1.0000
+ 54125.0n 1.0000
+ 54130.0n 0.0000
+ 54500.0n 0.0000
+ 54505.0n 1.0000
+ 54625.0n 1.0000
+ 54630.0n 0.0000
+ 55000.0n 0.0000
+ 55005.0n 1.0000
+ 55125.0n 1.0000
+ 55130.0n 0.0000
+ 55500.0n 0.0000
+ 55505.0n 1.0000
+ 55625.0n 1.0000
+ 55630.0n 0.0000
+ 56000.0n 0.0000
+ 56005.0n 1.0000
+ 56125.0n 1.0000
+ 56130.0n 0.0000
+ 56500.0n 0.0000
+ 56505.0n 1.0000
+ 56625.0n 1.0000
+ 56630.0n 0.0000
+ 57000.0n 0.0000
+ 57005.0n 1.0000
+ 57125.0n 1.0000
+ 57130.0n 0.0000
+ 57500.0n 0.0000
+ 57505.0n 1.0000
+ 57625.0n 1.0000
+ 57630.0n 0.0000
+ 58000.0n 0.0000
+ 58005.0n 1.0000
+ 58125.0n 1.0000
+ 58130.0n 0.0000
+ 58500.0n 0.0000
+ 58505.0n 1.0000
+ 58625.0n 1.0000
+ 58630.0n 0.0000
+ 59000.0n 0.0000
+ 59005.0n 1.0000
+ 59125.0n 1.0000
+ 59130.0n 0.0000
+ 59500.0n 0.0000
+ 59505.0n 1.0000
+ 59625.0n 1.0000
+ 59630.0n 0.0000
+ 60000.0n 0.0000
+ 60005.0n 1.0000
+ 60125.0n 1.0000
+ 60130.0n 0.0000
+ 60500.0n 0.0000
+ 60505.0n 1.0000
+ 60625.0n 1.0000
+ 60630.0n 0.0000
+ 61000.0n 0.0000
+ 61005.0n 1.0000
+ 61125.0n 1.0000
+ 61130.0n 0.0000
+ 61500.0n 0.0000
+ 61505.0n 1.0000
+ 61625.0n 1.0000
+ 61630.0n 0.0000
+ 62000.0n 0.0000
+ 62005.0n 1.0000
+ 62125.0n 1.0000
+ 62130.0n 0.0000
+ 62500.0n 0.0000
+ 62505.0n 1.0000
+ 62625.0n 1.0000
+ 62630.0n 0.0000
+ 63000.0n 0.0000
+ 63005.0n 1.0000
+ 63125.0n 1.0000
+ 63130.0n 0.0000
+ 63500.0n 0.0000
+ 63505.0n 1.0000
+ 63625.0n 1.0000
+ 63630.0n 0.0000
+ 64000.0n 0.0000
+ 64005.0n 1.0000
+ 64125.0n 1.0000
+ 64130.0n 0.0000
+ 64500.0n 0.0000
+ 64505.0n 1.0000
+ 64625.0n 1.0000
+ 64630.0n 0.0000
+ )
.ends timing_bits
