* itadeg core: follower loops, gain copy and resistor array

.subckt itadeg_core VDD VSS INP INN XP XN FPD FND FP FN GP GN OP ON MID VBN VBP VBN2 EN ENB

* input pair, halves in own n-wells tied to X
* 400u/1u per side: 0.2 uA/sq at 80 uA, gm/ID about 13, gm 1.1 mS
xmip1 FPD INP XP XP sg13_hv_pmos w=200u l=1u ng=20
xmin1 FND INN XN XN sg13_hv_pmos w=200u l=1u ng=20
xmin2 FND INN XN XN sg13_hv_pmos w=200u l=1u ng=20
xmip2 FPD INP XP XP sg13_hv_pmos w=200u l=1u ng=20

* shunt devices, 80 uA at rest, so the +/-25 uA of R1 current moves them by less than a third
* l=3u gives M2 and M2C 720 um2 each against the threshold mismatch whose copy error has an even part
* 1 uA/sq gives Vov near 0.22 V, within the headroom at slow_hot, CM 1.6 V
xm2p XP YP VDD VDD sg13_hv_pmos w=240u l=3u ng=16
xm2n XN YN VDD VDD sg13_hv_pmos w=240u l=3u ng=16

* copies of M2 into G, same size and gate
xm2cp GP YP VDD VDD sg13_hv_pmos w=240u l=3u ng=16
xm2cn GN YN VDD VDD sg13_hv_pmos w=240u l=3u ng=16

* sinks at F, 100 uA (10 bias units at l=4u, 480 um2 against flicker noise into M1)
xm4p FP VBN VSS VSS sg13_hv_nmos w=120u l=4u ng=4
xm4n FN VBN VSS VSS sg13_hv_nmos w=120u l=4u ng=4

* common-gate devices F to Y, 20 uA, same density as the VBN2 replica
xm3p YP VBN2 FP VSS sg13_hv_nmos w=10u l=1u
xm3n YN VBN2 FN VSS sg13_hv_nmos w=10u l=1u

* sources into Y, 20 uA (2 bias units)
xm5p YP VBP VDD VDD sg13_hv_pmos w=40u l=2u ng=2
xm5n YN VBP VDD VDD sg13_hv_pmos w=40u l=2u ng=2

* dominant pole of each follower loop, 0.3 pF on top of the M2 and M2C gates
xcyp VDD YP cap_cmim w=14u l=14u
xcyn VDD YN cap_cmim w=14u l=14u

* power-down: X and F low, Y high
* both ends of the input PMOS go to VSS together, so the live bridge on its gate drives no current
xsxp XP ENB VSS VSS sg13_hv_nmos w=1u l=0.5u
xsxn XN ENB VSS VSS sg13_hv_nmos w=1u l=0.5u
xsfp FP ENB VSS VSS sg13_hv_nmos w=1u l=0.5u
xsfn FN ENB VSS VSS sg13_hv_nmos w=1u l=0.5u
xsyp YP EN VDD VDD sg13_hv_pmos w=2u l=0.5u
xsyn YN EN VDD VDD sg13_hv_pmos w=2u l=0.5u

* R1, three units of 668 ohm (2u x 4.9u rppd)
xr1a XP r1a VSS rppd w=2u l=4.9u
xr1b r1a r1b VSS rppd w=2u l=4.9u
xr1c r1b XN VSS rppd w=2u l=4.9u

* R2P, sixteen units, OP to the midpoint
xr2p01 OP r2p1 VSS rppd w=2u l=4.9u
xr2p02 r2p1 r2p2 VSS rppd w=2u l=4.9u
xr2p03 r2p2 r2p3 VSS rppd w=2u l=4.9u
xr2p04 r2p3 r2p4 VSS rppd w=2u l=4.9u
xr2p05 r2p4 r2p5 VSS rppd w=2u l=4.9u
xr2p06 r2p5 r2p6 VSS rppd w=2u l=4.9u
xr2p07 r2p6 r2p7 VSS rppd w=2u l=4.9u
xr2p08 r2p7 r2p8 VSS rppd w=2u l=4.9u
xr2p09 r2p8 r2p9 VSS rppd w=2u l=4.9u
xr2p10 r2p9 r2p10 VSS rppd w=2u l=4.9u
xr2p11 r2p10 r2p11 VSS rppd w=2u l=4.9u
xr2p12 r2p11 r2p12 VSS rppd w=2u l=4.9u
xr2p13 r2p12 r2p13 VSS rppd w=2u l=4.9u
xr2p14 r2p13 r2p14 VSS rppd w=2u l=4.9u
xr2p15 r2p14 r2p15 VSS rppd w=2u l=4.9u
xr2p16 r2p15 MID VSS rppd w=2u l=4.9u

* R2N, sixteen units, midpoint to ON
xr2n01 MID r2n1 VSS rppd w=2u l=4.9u
xr2n02 r2n1 r2n2 VSS rppd w=2u l=4.9u
xr2n03 r2n2 r2n3 VSS rppd w=2u l=4.9u
xr2n04 r2n3 r2n4 VSS rppd w=2u l=4.9u
xr2n05 r2n4 r2n5 VSS rppd w=2u l=4.9u
xr2n06 r2n5 r2n6 VSS rppd w=2u l=4.9u
xr2n07 r2n6 r2n7 VSS rppd w=2u l=4.9u
xr2n08 r2n7 r2n8 VSS rppd w=2u l=4.9u
xr2n09 r2n8 r2n9 VSS rppd w=2u l=4.9u
xr2n10 r2n9 r2n10 VSS rppd w=2u l=4.9u
xr2n11 r2n10 r2n11 VSS rppd w=2u l=4.9u
xr2n12 r2n11 r2n12 VSS rppd w=2u l=4.9u
xr2n13 r2n12 r2n13 VSS rppd w=2u l=4.9u
xr2n14 r2n13 r2n14 VSS rppd w=2u l=4.9u
xr2n15 r2n14 r2n15 VSS rppd w=2u l=4.9u
xr2n16 r2n15 ON VSS rppd w=2u l=4.9u

* array end dummies
xrd1 VSS VSS VSS rppd w=2u l=4.9u
xrd2 VSS VSS VSS rppd w=2u l=4.9u

.ends itadeg_core
