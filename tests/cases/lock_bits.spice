* Period-locked mode: a frame from 0.5 us after en, an idle gap of 20 us, a second frame
* Written by python/write_stimuli.py; do not edit
* 234 bits at 1 V from 1500 ns (the bench scales them to 200 mVpp): 0000000000000000000000000000000010011101001101100100111100101000110110010110101001000011100001111----------------------------------------0000000000000000000000000000000010011101001101100100111100101000110110010110101001000011100001111
.subckt lock_bits out base
v1 out base pwl(
+ 0.0n 0.0000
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
+ 17125.0n 1.0000
+ 17130.0n 0.0000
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
+ 18625.0n 1.0000
+ 18630.0n 0.0000
+ 19000.0n 0.0000
+ 19005.0n 1.0000
+ 19375.0n 1.0000
+ 19380.0n 0.0000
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
+ 22125.0n 1.0000
+ 22130.0n 0.0000
+ 22500.0n 0.0000
+ 22505.0n 1.0000
+ 22875.0n 1.0000
+ 22880.0n 0.0000
+ 23000.0n 0.0000
+ 23005.0n 1.0000
+ 23375.0n 1.0000
+ 23380.0n 0.0000
+ 23500.0n 0.0000
+ 23505.0n 1.0000
+ 23625.0n 1.0000
+ 23630.0n 0.0000
+ 24000.0n 0.0000
+ 24005.0n 1.0000
+ 24375.0n 1.0000
+ 24380.0n 0.0000
+ 24500.0n 0.0000
+ 24505.0n 1.0000
+ 24875.0n 1.0000
+ 24880.0n 0.0000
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
+ 26375.0n 1.0000
+ 26380.0n 0.0000
+ 26500.0n 0.0000
+ 26505.0n 1.0000
+ 26625.0n 1.0000
+ 26630.0n 0.0000
+ 27000.0n 0.0000
+ 27005.0n 1.0000
+ 27125.0n 1.0000
+ 27130.0n 0.0000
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
+ 29375.0n 1.0000
+ 29380.0n 0.0000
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
+ 30875.0n 1.0000
+ 30880.0n 0.0000
+ 31000.0n 0.0000
+ 31005.0n 1.0000
+ 31125.0n 1.0000
+ 31130.0n 0.0000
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
+ 33125.0n 1.0000
+ 33130.0n 0.0000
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
+ 34625.0n 1.0000
+ 34630.0n 0.0000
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
+ 36125.0n 1.0000
+ 36130.0n 0.0000
+ 36500.0n 0.0000
+ 36505.0n 1.0000
+ 36625.0n 1.0000
+ 36630.0n 0.0000
+ 37000.0n 0.0000
+ 37005.0n 1.0000
+ 37375.0n 1.0000
+ 37380.0n 0.0000
+ 37500.0n 0.0000
+ 37505.0n 1.0000
+ 37625.0n 1.0000
+ 37630.0n 0.0000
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
+ 39125.0n 1.0000
+ 39130.0n 0.0000
+ 39500.0n 0.0000
+ 39505.0n 1.0000
+ 39875.0n 1.0000
+ 39880.0n 0.0000
+ 40000.0n 0.0000
+ 40005.0n 1.0000
+ 40125.0n 1.0000
+ 40130.0n 0.0000
+ 40500.0n 0.0000
+ 40505.0n 1.0000
+ 40875.0n 1.0000
+ 40880.0n 0.0000
+ 41000.0n 0.0000
+ 41005.0n 1.0000
+ 41125.0n 1.0000
+ 41130.0n 0.0000
+ 41500.0n 0.0000
+ 41505.0n 1.0000
+ 41625.0n 1.0000
+ 41630.0n 0.0000
+ 42000.0n 0.0000
+ 42005.0n 1.0000
+ 42375.0n 1.0000
+ 42380.0n 0.0000
+ 42500.0n 0.0000
+ 42505.0n 1.0000
+ 42625.0n 1.0000
+ 42630.0n 0.0000
+ 43000.0n 0.0000
+ 43005.0n 1.0000
+ 43125.0n 1.0000
+ 43130.0n 0.0000
+ 43500.0n 0.0000
+ 43505.0n 1.0000
+ 43625.0n 1.0000
+ 43630.0n 0.0000
+ 44000.0n 0.0000
+ 44005.0n 1.0000
+ 44125.0n 1.0000
+ 44130.0n 0.0000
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
+ 46125.0n 1.0000
+ 46130.0n 0.0000
+ 46500.0n 0.0000
+ 46505.0n 1.0000
+ 46625.0n 1.0000
+ 46630.0n 0.0000
+ 47000.0n 0.0000
+ 47005.0n 1.0000
+ 47125.0n 1.0000
+ 47130.0n 0.0000
+ 47500.0n 0.0000
+ 47505.0n 1.0000
+ 47625.0n 1.0000
+ 47630.0n 0.0000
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
+ 49375.0n 1.0000
+ 49380.0n 0.0000
+ 49500.0n 0.0000
+ 49505.0n 1.0000
+ 49875.0n 1.0000
+ 49880.0n 0.0000
+ 70000.0n 0.0000
+ 70005.0n 1.0000
+ 70125.0n 1.0000
+ 70130.0n 0.0000
+ 70500.0n 0.0000
+ 70505.0n 1.0000
+ 70625.0n 1.0000
+ 70630.0n 0.0000
+ 71000.0n 0.0000
+ 71005.0n 1.0000
+ 71125.0n 1.0000
+ 71130.0n 0.0000
+ 71500.0n 0.0000
+ 71505.0n 1.0000
+ 71625.0n 1.0000
+ 71630.0n 0.0000
+ 72000.0n 0.0000
+ 72005.0n 1.0000
+ 72125.0n 1.0000
+ 72130.0n 0.0000
+ 72500.0n 0.0000
+ 72505.0n 1.0000
+ 72625.0n 1.0000
+ 72630.0n 0.0000
+ 73000.0n 0.0000
+ 73005.0n 1.0000
+ 73125.0n 1.0000
+ 73130.0n 0.0000
+ 73500.0n 0.0000
+ 73505.0n 1.0000
+ 73625.0n 1.0000
+ 73630.0n 0.0000
+ 74000.0n 0.0000
+ 74005.0n 1.0000
+ 74125.0n 1.0000
+ 74130.0n 0.0000
+ 74500.0n 0.0000
+ 74505.0n 1.0000
+ 74625.0n 1.0000
+ 74630.0n 0.0000
+ 75000.0n 0.0000
+ 75005.0n 1.0000
+ 75125.0n 1.0000
+ 75130.0n 0.0000
+ 75500.0n 0.0000
+ 75505.0n 1.0000
+ 75625.0n 1.0000
+ 75630.0n 0.0000
+ 76000.0n 0.0000
+ 76005.0n 1.0000
+ 76125.0n 1.0000
+ 76130.0n 0.0000
+ 76500.0n 0.0000
+ 76505.0n 1.0000
+ 76625.0n 1.0000
+ 76630.0n 0.0000
+ 77000.0n 0.0000
+ 77005.0n 1.0000
+ 77125.0n 1.0000
+ 77130.0n 0.0000
+ 77500.0n 0.0000
+ 77505.0n 1.0000
+ 77625.0n 1.0000
+ 77630.0n 0.0000
+ 78000.0n 0.0000
+ 78005.0n 1.0000
+ 78125.0n 1.0000
+ 78130.0n 0.0000
+ 78500.0n 0.0000
+ 78505.0n 1.0000
+ 78625.0n 1.0000
+ 78630.0n 0.0000
+ 79000.0n 0.0000
+ 79005.0n 1.0000
+ 79125.0n 1.0000
+ 79130.0n 0.0000
+ 79500.0n 0.0000
+ 79505.0n 1.0000
+ 79625.0n 1.0000
+ 79630.0n 0.0000
+ 80000.0n 0.0000
+ 80005.0n 1.0000
+ 80125.0n 1.0000
+ 80130.0n 0.0000
+ 80500.0n 0.0000
+ 80505.0n 1.0000
+ 80625.0n 1.0000
+ 80630.0n 0.0000
+ 81000.0n 0.0000
+ 81005.0n 1.0000
+ 81125.0n 1.0000
+ 81130.0n 0.0000
+ 81500.0n 0.0000
+ 81505.0n 1.0000
+ 81625.0n 1.0000
+ 81630.0n 0.0000
+ 82000.0n 0.0000
+ 82005.0n 1.0000
+ 82125.0n 1.0000
+ 82130.0n 0.0000
+ 82500.0n 0.0000
+ 82505.0n 1.0000
+ 82625.0n 1.0000
+ 82630.0n 0.0000
+ 83000.0n 0.0000
+ 83005.0n 1.0000
+ 83125.0n 1.0000
+ 83130.0n 0.0000
+ 83500.0n 0.0000
+ 83505.0n 1.0000
+ 83625.0n 1.0000
+ 83630.0n 0.0000
+ 84000.0n 0.0000
+ 84005.0n 1.0000
+ 84125.0n 1.0000
+ 84130.0n 0.0000
+ 84500.0n 0.0000
+ 84505.0n 1.0000
+ 84625.0n 1.0000
+ 84630.0n 0.0000
+ 85000.0n 0.0000
+ 85005.0n 1.0000
+ 85125.0n 1.0000
+ 85130.0n 0.0000
+ 85500.0n 0.0000
+ 85505.0n 1.0000
+ 85625.0n 1.0000
+ 85630.0n 0.0000
+ 86000.0n 0.0000
+ 86005.0n 1.0000
+ 86375.0n 1.0000
+ 86380.0n 0.0000
+ 86500.0n 0.0000
+ 86505.0n 1.0000
+ 86625.0n 1.0000
+ 86630.0n 0.0000
+ 87000.0n 0.0000
+ 87005.0n 1.0000
+ 87125.0n 1.0000
+ 87130.0n 0.0000
+ 87500.0n 0.0000
+ 87505.0n 1.0000
+ 87875.0n 1.0000
+ 87880.0n 0.0000
+ 88000.0n 0.0000
+ 88005.0n 1.0000
+ 88375.0n 1.0000
+ 88380.0n 0.0000
+ 88500.0n 0.0000
+ 88505.0n 1.0000
+ 88875.0n 1.0000
+ 88880.0n 0.0000
+ 89000.0n 0.0000
+ 89005.0n 1.0000
+ 89125.0n 1.0000
+ 89130.0n 0.0000
+ 89500.0n 0.0000
+ 89505.0n 1.0000
+ 89875.0n 1.0000
+ 89880.0n 0.0000
+ 90000.0n 0.0000
+ 90005.0n 1.0000
+ 90125.0n 1.0000
+ 90130.0n 0.0000
+ 90500.0n 0.0000
+ 90505.0n 1.0000
+ 90625.0n 1.0000
+ 90630.0n 0.0000
+ 91000.0n 0.0000
+ 91005.0n 1.0000
+ 91375.0n 1.0000
+ 91380.0n 0.0000
+ 91500.0n 0.0000
+ 91505.0n 1.0000
+ 91875.0n 1.0000
+ 91880.0n 0.0000
+ 92000.0n 0.0000
+ 92005.0n 1.0000
+ 92125.0n 1.0000
+ 92130.0n 0.0000
+ 92500.0n 0.0000
+ 92505.0n 1.0000
+ 92875.0n 1.0000
+ 92880.0n 0.0000
+ 93000.0n 0.0000
+ 93005.0n 1.0000
+ 93375.0n 1.0000
+ 93380.0n 0.0000
+ 93500.0n 0.0000
+ 93505.0n 1.0000
+ 93625.0n 1.0000
+ 93630.0n 0.0000
+ 94000.0n 0.0000
+ 94005.0n 1.0000
+ 94125.0n 1.0000
+ 94130.0n 0.0000
+ 94500.0n 0.0000
+ 94505.0n 1.0000
+ 94875.0n 1.0000
+ 94880.0n 0.0000
+ 95000.0n 0.0000
+ 95005.0n 1.0000
+ 95125.0n 1.0000
+ 95130.0n 0.0000
+ 95500.0n 0.0000
+ 95505.0n 1.0000
+ 95625.0n 1.0000
+ 95630.0n 0.0000
+ 96000.0n 0.0000
+ 96005.0n 1.0000
+ 96375.0n 1.0000
+ 96380.0n 0.0000
+ 96500.0n 0.0000
+ 96505.0n 1.0000
+ 96875.0n 1.0000
+ 96880.0n 0.0000
+ 97000.0n 0.0000
+ 97005.0n 1.0000
+ 97375.0n 1.0000
+ 97380.0n 0.0000
+ 97500.0n 0.0000
+ 97505.0n 1.0000
+ 97875.0n 1.0000
+ 97880.0n 0.0000
+ 98000.0n 0.0000
+ 98005.0n 1.0000
+ 98125.0n 1.0000
+ 98130.0n 0.0000
+ 98500.0n 0.0000
+ 98505.0n 1.0000
+ 98625.0n 1.0000
+ 98630.0n 0.0000
+ 99000.0n 0.0000
+ 99005.0n 1.0000
+ 99375.0n 1.0000
+ 99380.0n 0.0000
+ 99500.0n 0.0000
+ 99505.0n 1.0000
+ 99625.0n 1.0000
+ 99630.0n 0.0000
+ 100000.0n 0.0000
+ 100005.0n 1.0000
+ 100375.0n 1.0000
+ 100380.0n 0.0000
+ 100500.0n 0.0000
+ 100505.0n 1.0000
+ 100625.0n 1.0000
+ 100630.0n 0.0000
+ 101000.0n 0.0000
+ 101005.0n 1.0000
+ 101125.0n 1.0000
+ 101130.0n 0.0000
+ 101500.0n 0.0000
+ 101505.0n 1.0000
+ 101625.0n 1.0000
+ 101630.0n 0.0000
+ 102000.0n 0.0000
+ 102005.0n 1.0000
+ 102375.0n 1.0000
+ 102380.0n 0.0000
+ 102500.0n 0.0000
+ 102505.0n 1.0000
+ 102875.0n 1.0000
+ 102880.0n 0.0000
+ 103000.0n 0.0000
+ 103005.0n 1.0000
+ 103125.0n 1.0000
+ 103130.0n 0.0000
+ 103500.0n 0.0000
+ 103505.0n 1.0000
+ 103875.0n 1.0000
+ 103880.0n 0.0000
+ 104000.0n 0.0000
+ 104005.0n 1.0000
+ 104375.0n 1.0000
+ 104380.0n 0.0000
+ 104500.0n 0.0000
+ 104505.0n 1.0000
+ 104625.0n 1.0000
+ 104630.0n 0.0000
+ 105000.0n 0.0000
+ 105005.0n 1.0000
+ 105125.0n 1.0000
+ 105130.0n 0.0000
+ 105500.0n 0.0000
+ 105505.0n 1.0000
+ 105875.0n 1.0000
+ 105880.0n 0.0000
+ 106000.0n 0.0000
+ 106005.0n 1.0000
+ 106125.0n 1.0000
+ 106130.0n 0.0000
+ 106500.0n 0.0000
+ 106505.0n 1.0000
+ 106875.0n 1.0000
+ 106880.0n 0.0000
+ 107000.0n 0.0000
+ 107005.0n 1.0000
+ 107375.0n 1.0000
+ 107380.0n 0.0000
+ 107500.0n 0.0000
+ 107505.0n 1.0000
+ 107625.0n 1.0000
+ 107630.0n 0.0000
+ 108000.0n 0.0000
+ 108005.0n 1.0000
+ 108375.0n 1.0000
+ 108380.0n 0.0000
+ 108500.0n 0.0000
+ 108505.0n 1.0000
+ 108625.0n 1.0000
+ 108630.0n 0.0000
+ 109000.0n 0.0000
+ 109005.0n 1.0000
+ 109375.0n 1.0000
+ 109380.0n 0.0000
+ 109500.0n 0.0000
+ 109505.0n 1.0000
+ 109625.0n 1.0000
+ 109630.0n 0.0000
+ 110000.0n 0.0000
+ 110005.0n 1.0000
+ 110125.0n 1.0000
+ 110130.0n 0.0000
+ 110500.0n 0.0000
+ 110505.0n 1.0000
+ 110875.0n 1.0000
+ 110880.0n 0.0000
+ 111000.0n 0.0000
+ 111005.0n 1.0000
+ 111125.0n 1.0000
+ 111130.0n 0.0000
+ 111500.0n 0.0000
+ 111505.0n 1.0000
+ 111625.0n 1.0000
+ 111630.0n 0.0000
+ 112000.0n 0.0000
+ 112005.0n 1.0000
+ 112125.0n 1.0000
+ 112130.0n 0.0000
+ 112500.0n 0.0000
+ 112505.0n 1.0000
+ 112625.0n 1.0000
+ 112630.0n 0.0000
+ 113000.0n 0.0000
+ 113005.0n 1.0000
+ 113375.0n 1.0000
+ 113380.0n 0.0000
+ 113500.0n 0.0000
+ 113505.0n 1.0000
+ 113875.0n 1.0000
+ 113880.0n 0.0000
+ 114000.0n 0.0000
+ 114005.0n 1.0000
+ 114375.0n 1.0000
+ 114380.0n 0.0000
+ 114500.0n 0.0000
+ 114505.0n 1.0000
+ 114625.0n 1.0000
+ 114630.0n 0.0000
+ 115000.0n 0.0000
+ 115005.0n 1.0000
+ 115125.0n 1.0000
+ 115130.0n 0.0000
+ 115500.0n 0.0000
+ 115505.0n 1.0000
+ 115625.0n 1.0000
+ 115630.0n 0.0000
+ 116000.0n 0.0000
+ 116005.0n 1.0000
+ 116125.0n 1.0000
+ 116130.0n 0.0000
+ 116500.0n 0.0000
+ 116505.0n 1.0000
+ 116875.0n 1.0000
+ 116880.0n 0.0000
+ 117000.0n 0.0000
+ 117005.0n 1.0000
+ 117375.0n 1.0000
+ 117380.0n 0.0000
+ 117500.0n 0.0000
+ 117505.0n 1.0000
+ 117875.0n 1.0000
+ 117880.0n 0.0000
+ 118000.0n 0.0000
+ 118005.0n 1.0000
+ 118375.0n 1.0000
+ 118380.0n 0.0000
+ )
.ends lock_bits
