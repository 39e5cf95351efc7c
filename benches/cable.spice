* 2 m of 42 AWG coaxial cable
* Ten lumped sections of 20 cm: 7.5 ohm/m, 275 nH/m, 110 pF/m, 660 nS/m
.subckt cable system probe gnd
r1 system a1 1.5
l1 a1 b1 55n
c1 b1 gnd 22p
rg1 b1 gnd 7.58meg
r2 b1 a2 1.5
l2 a2 b2 55n
c2 b2 gnd 22p
rg2 b2 gnd 7.58meg
r3 b2 a3 1.5
l3 a3 b3 55n
c3 b3 gnd 22p
rg3 b3 gnd 7.58meg
r4 b3 a4 1.5
l4 a4 b4 55n
c4 b4 gnd 22p
rg4 b4 gnd 7.58meg
r5 b4 a5 1.5
l5 a5 b5 55n
c5 b5 gnd 22p
rg5 b5 gnd 7.58meg
r6 b5 a6 1.5
l6 a6 b6 55n
c6 b6 gnd 22p
rg6 b6 gnd 7.58meg
r7 b6 a7 1.5
l7 a7 b7 55n
c7 b7 gnd 22p
rg7 b7 gnd 7.58meg
r8 b7 a8 1.5
l8 a8 b8 55n
c8 b8 gnd 22p
rg8 b8 gnd 7.58meg
r9 b8 a9 1.5
l9 a9 b9 55n
c9 b9 gnd 22p
rg9 b9 gnd 7.58meg
r10 b9 a10 1.5
l10 a10 probe 55n
c10 probe gnd 22p
rg10 probe gnd 7.58meg
.ends cable
