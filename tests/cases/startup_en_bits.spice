* Enable after the ramps: zeros from 15 us and a one at 65 us
* Written by python/write_stimuli.py; do not edit
* 101 bits at 1 V from 15000 ns (the bench scales them to 200 mVpp): 00000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000001
.subckt startup_en_bits out base
v1 out base pwl(
+ 0.0n 0.0000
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
+ 18125.0n 1.0000
+ 18130.0n 0.0000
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
+ 19625.0n 1.0000
+ 19630.0n 0.0000
+ 20000.0n 0.0000
+ 20005.0n 1.0000
+ 20125.0n 1.0000
+ 20130.0n 0.0000
+ 20500.0n 0.0000
+ 20505.0n 1.0000
+ 20625.0n 1.0000
+ 20630.0n 0.0000
+ 21000.0n 0.0000
+ 21005.0n 1.0000
+ 21125.0n 1.0000
+ 21130.0n 0.0000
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
+ 22625.0n 1.0000
+ 22630.0n 0.0000
+ 23000.0n 0.0000
+ 23005.0n 1.0000
+ 23125.0n 1.0000
+ 23130.0n 0.0000
+ 23500.0n 0.0000
+ 23505.0n 1.0000
+ 23625.0n 1.0000
+ 23630.0n 0.0000
+ 24000.0n 0.0000
+ 24005.0n 1.0000
+ 24125.0n 1.0000
+ 24130.0n 0.0000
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
+ 26625.0n 1.0000
+ 26630.0n 0.0000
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
+ 44625.0n 1.0000
+ 44630.0n 0.0000
+ 45000.0n 0.0000
+ 45005.0n 1.0000
+ 45125.0n 1.0000
+ 45130.0n 0.0000
+ 45500.0n 0.0000
+ 45505.0n 1.0000
+ 45625.0n 1.0000
+ 45630.0n 0.0000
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
+ 65000.0n 0.0000
+ 65005.0n 1.0000
+ 65375.0n 1.0000
+ 65380.0n 0.0000
+ )
.ends startup_en_bits
