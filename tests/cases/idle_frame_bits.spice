* Frame after an idle line: 12 zeros that arm the framing, 20 us idle, a frame, one zero
* Written by python/write_stimuli.py; do not edit
* 150 bits at 1 V from 1000 ns (the bench scales them to 200 mVpp): 000000000000----------------------------------------00000000000000000000000000000000110011101000011011001110100001101100111010000110110011101000011010
.subckt idle_frame_bits out base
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
+ 28125.0n 1.0000
+ 28130.0n 0.0000
+ 28500.0n 0.0000
+ 28505.0n 1.0000
+ 28625.0n 1.0000
+ 28630.0n 0.0000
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
+ 31125.0n 1.0000
+ 31130.0n 0.0000
+ 31500.0n 0.0000
+ 31505.0n 1.0000
+ 31625.0n 1.0000
+ 31630.0n 0.0000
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
+ 33625.0n 1.0000
+ 33630.0n 0.0000
+ 34000.0n 0.0000
+ 34005.0n 1.0000
+ 34125.0n 1.0000
+ 34130.0n 0.0000
+ 34500.0n 0.0000
+ 34505.0n 1.0000
+ 34625.0n 1.0000
+ 34630.0n 0.0000
+ 35000.0n 0.0000
+ 35005.0n 1.0000
+ 35125.0n 1.0000
+ 35130.0n 0.0000
+ 35500.0n 0.0000
+ 35505.0n 1.0000
+ 35625.0n 1.0000
+ 35630.0n 0.0000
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
+ 37125.0n 1.0000
+ 37130.0n 0.0000
+ 37500.0n 0.0000
+ 37505.0n 1.0000
+ 37625.0n 1.0000
+ 37630.0n 0.0000
+ 38000.0n 0.0000
+ 38005.0n 1.0000
+ 38125.0n 1.0000
+ 38130.0n 0.0000
+ 38500.0n 0.0000
+ 38505.0n 1.0000
+ 38625.0n 1.0000
+ 38630.0n 0.0000
+ 39000.0n 0.0000
+ 39005.0n 1.0000
+ 39125.0n 1.0000
+ 39130.0n 0.0000
+ 39500.0n 0.0000
+ 39505.0n 1.0000
+ 39625.0n 1.0000
+ 39630.0n 0.0000
+ 40000.0n 0.0000
+ 40005.0n 1.0000
+ 40125.0n 1.0000
+ 40130.0n 0.0000
+ 40500.0n 0.0000
+ 40505.0n 1.0000
+ 40625.0n 1.0000
+ 40630.0n 0.0000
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
+ 42125.0n 1.0000
+ 42130.0n 0.0000
+ 42500.0n 0.0000
+ 42505.0n 1.0000
+ 42625.0n 1.0000
+ 42630.0n 0.0000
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
+ 44125.0n 1.0000
+ 44130.0n 0.0000
+ 44500.0n 0.0000
+ 44505.0n 1.0000
+ 44625.0n 1.0000
+ 44630.0n 0.0000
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
+ 46625.0n 1.0000
+ 46630.0n 0.0000
+ 47000.0n 0.0000
+ 47005.0n 1.0000
+ 47375.0n 1.0000
+ 47380.0n 0.0000
+ 47500.0n 0.0000
+ 47505.0n 1.0000
+ 47625.0n 1.0000
+ 47630.0n 0.0000
+ 48000.0n 0.0000
+ 48005.0n 1.0000
+ 48125.0n 1.0000
+ 48130.0n 0.0000
+ 48500.0n 0.0000
+ 48505.0n 1.0000
+ 48625.0n 1.0000
+ 48630.0n 0.0000
+ 49000.0n 0.0000
+ 49005.0n 1.0000
+ 49125.0n 1.0000
+ 49130.0n 0.0000
+ 49500.0n 0.0000
+ 49505.0n 1.0000
+ 49875.0n 1.0000
+ 49880.0n 0.0000
+ 50000.0n 0.0000
+ 50005.0n 1.0000
+ 50375.0n 1.0000
+ 50380.0n 0.0000
+ 50500.0n 0.0000
+ 50505.0n 1.0000
+ 50625.0n 1.0000
+ 50630.0n 0.0000
+ 51000.0n 0.0000
+ 51005.0n 1.0000
+ 51375.0n 1.0000
+ 51380.0n 0.0000
+ 51500.0n 0.0000
+ 51505.0n 1.0000
+ 51875.0n 1.0000
+ 51880.0n 0.0000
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
+ 53375.0n 1.0000
+ 53380.0n 0.0000
+ 53500.0n 0.0000
+ 53505.0n 1.0000
+ 53875.0n 1.0000
+ 53880.0n 0.0000
+ 54000.0n 0.0000
+ 54005.0n 1.0000
+ 54375.0n 1.0000
+ 54380.0n 0.0000
+ 54500.0n 0.0000
+ 54505.0n 1.0000
+ 54625.0n 1.0000
+ 54630.0n 0.0000
+ 55000.0n 0.0000
+ 55005.0n 1.0000
+ 55375.0n 1.0000
+ 55380.0n 0.0000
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
+ 57875.0n 1.0000
+ 57880.0n 0.0000
+ 58000.0n 0.0000
+ 58005.0n 1.0000
+ 58375.0n 1.0000
+ 58380.0n 0.0000
+ 58500.0n 0.0000
+ 58505.0n 1.0000
+ 58625.0n 1.0000
+ 58630.0n 0.0000
+ 59000.0n 0.0000
+ 59005.0n 1.0000
+ 59375.0n 1.0000
+ 59380.0n 0.0000
+ 59500.0n 0.0000
+ 59505.0n 1.0000
+ 59875.0n 1.0000
+ 59880.0n 0.0000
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
+ 61375.0n 1.0000
+ 61380.0n 0.0000
+ 61500.0n 0.0000
+ 61505.0n 1.0000
+ 61875.0n 1.0000
+ 61880.0n 0.0000
+ 62000.0n 0.0000
+ 62005.0n 1.0000
+ 62375.0n 1.0000
+ 62380.0n 0.0000
+ 62500.0n 0.0000
+ 62505.0n 1.0000
+ 62625.0n 1.0000
+ 62630.0n 0.0000
+ 63000.0n 0.0000
+ 63005.0n 1.0000
+ 63375.0n 1.0000
+ 63380.0n 0.0000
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
+ 65000.0n 0.0000
+ 65005.0n 1.0000
+ 65125.0n 1.0000
+ 65130.0n 0.0000
+ 65500.0n 0.0000
+ 65505.0n 1.0000
+ 65875.0n 1.0000
+ 65880.0n 0.0000
+ 66000.0n 0.0000
+ 66005.0n 1.0000
+ 66375.0n 1.0000
+ 66380.0n 0.0000
+ 66500.0n 0.0000
+ 66505.0n 1.0000
+ 66625.0n 1.0000
+ 66630.0n 0.0000
+ 67000.0n 0.0000
+ 67005.0n 1.0000
+ 67375.0n 1.0000
+ 67380.0n 0.0000
+ 67500.0n 0.0000
+ 67505.0n 1.0000
+ 67875.0n 1.0000
+ 67880.0n 0.0000
+ 68000.0n 0.0000
+ 68005.0n 1.0000
+ 68125.0n 1.0000
+ 68130.0n 0.0000
+ 68500.0n 0.0000
+ 68505.0n 1.0000
+ 68625.0n 1.0000
+ 68630.0n 0.0000
+ 69000.0n 0.0000
+ 69005.0n 1.0000
+ 69375.0n 1.0000
+ 69380.0n 0.0000
+ 69500.0n 0.0000
+ 69505.0n 1.0000
+ 69875.0n 1.0000
+ 69880.0n 0.0000
+ 70000.0n 0.0000
+ 70005.0n 1.0000
+ 70375.0n 1.0000
+ 70380.0n 0.0000
+ 70500.0n 0.0000
+ 70505.0n 1.0000
+ 70625.0n 1.0000
+ 70630.0n 0.0000
+ 71000.0n 0.0000
+ 71005.0n 1.0000
+ 71375.0n 1.0000
+ 71380.0n 0.0000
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
+ 73875.0n 1.0000
+ 73880.0n 0.0000
+ 74000.0n 0.0000
+ 74005.0n 1.0000
+ 74375.0n 1.0000
+ 74380.0n 0.0000
+ 74500.0n 0.0000
+ 74505.0n 1.0000
+ 74625.0n 1.0000
+ 74630.0n 0.0000
+ 75000.0n 0.0000
+ 75005.0n 1.0000
+ 75375.0n 1.0000
+ 75380.0n 0.0000
+ 75500.0n 0.0000
+ 75505.0n 1.0000
+ 75625.0n 1.0000
+ 75630.0n 0.0000
+ )
.ends idle_frame_bits
