* 2 m of 42 AWG coaxial cable
* Ten lumped sections of 20 cm: 7.5 ohm/m, 275 nH/m, 110 pF/m, 660 nS/m
* Each inductor has 200 ohm across it. That damps the ladder's ringing near its cutoff
* (about 290 MHz), which is an artefact of lumping and held the time step near 0.4 ns,
* and changes nothing below 20 MHz (55 nH is 3.5 ohm at 10 MHz).
.subckt cable system probe ground
r1 system a1 1.5
l1 a1 b1 55n
rd1 a1 b1 200
c1 b1 ground 22p
rg1 b1 ground 7.58meg
r2 b1 a2 1.5
l2 a2 b2 55n
rd2 a2 b2 200
c2 b2 ground 22p
rg2 b2 ground 7.58meg
r3 b2 a3 1.5
l3 a3 b3 55n
rd3 a3 b3 200
c3 b3 ground 22p
rg3 b3 ground 7.58meg
r4 b3 a4 1.5
l4 a4 b4 55n
rd4 a4 b4 200
c4 b4 ground 22p
rg4 b4 ground 7.58meg
r5 b4 a5 1.5
l5 a5 b5 55n
rd5 a5 b5 200
c5 b5 ground 22p
rg5 b5 ground 7.58meg
r6 b5 a6 1.5
l6 a6 b6 55n
rd6 a6 b6 200
c6 b6 ground 22p
rg6 b6 ground 7.58meg
r7 b6 a7 1.5
l7 a7 b7 55n
rd7 a7 b7 200
c7 b7 ground 22p
rg7 b7 ground 7.58meg
r8 b7 a8 1.5
l8 a8 b8 55n
rd8 a8 b8 200
c8 b8 ground 22p
rg8 b8 ground 7.58meg
r9 b8 a9 1.5
l9 a9 b9 55n
rd9 a9 b9 200
c9 b9 ground 22p
rg9 b9 ground 7.58meg
r10 b9 a10 1.5
l10 a10 probe 55n
rd10 a10 probe 200
c10 probe ground 22p
rg10 probe ground 7.58meg
.ends cable
