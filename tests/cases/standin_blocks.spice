* stand-ins for the five leaf blocks, for the benches that wire them one by one
.param sloss=0.005 svfall=1.1 svrise=1.9 sidd=60u

.subckt itadeg_core VDD VSS INP INN XP XN FPD FND FP FN GP GN OP ON MID VBN VBP VBN2 EN ENB
vfp FP VSS 0.55
vfn FN VSS 0.55
rop OP MID 10k
ron ON MID 10k
rmid MID VSS 1k
.ends itadeg_core

* G held at 0.6 V, and the current that enters G leaves O less the share sloss
.subckt itadeg_transfer VDD VSS GP GN OP ON VCMFB VBNF VBP VBN3 ENB
vsgp GP VSS 0.6
vsgn GN VSS 0.6
fop VSS OP vsgp {1 - sloss}
fon VSS ON vsgn {1 - sloss}
.ends itadeg_transfer

.subckt itadeg_cmfb VDD VSS OUTP OUTN VCMFB MID VBP ENB
rcm VCMFB VSS 1meg
.ends itadeg_cmfb

.subckt itadeg_output VDD VSS OP ON OUTP OUTN VBN ENB
eoutp OUTP VSS OP VSS 1
eoutn OUTN VSS ON VSS 1
.ends itadeg_output

* enable thresholds that differ on the falling ramp (before 200 us) and on the rising one
.subckt itadeg_bias VDD VSS EN ENI ENB VBN VBP VBN2 VBN3 VBNF
bsch ENB VSS v = v(EN) < (time < 200u ? {svfall} : {svrise}) ? v(VDD) : 0
bena ENI VSS v = v(VDD) - v(ENB)
vst ST VSS 0.01
vvbn VBN VSS 0.8
isup VDD VSS {sidd}
.ends itadeg_bias
