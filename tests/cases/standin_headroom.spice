* stand-in for itadeg in the headroom bench, with every node the replicas read at a set level
.param lxp=2.3 lyp=2.2 lop=2.0 loutn=0.9 lgp=0.6

.subckt standin_core VSS
vyp YP VSS {lyp}
vyn YN VSS 2.2
.ends standin_core

.subckt standin_transfer VSS
vbng VBNG VSS 0.9
.ends standin_transfer

.subckt itadeg VDD VSS INP INN OUTP OUTN EN
xcore VSS standin_core
xtransfer VSS standin_transfer
vxp XP VSS {lxp}
vxn XN VSS 2.3
vfp FP VSS 0.6
vfn FN VSS 0.6
vgp GP VSS {lgp}
vgn GN VSS 0.6
vop OP VSS {lop}
von ON VSS 2.0
voutp OUTP VSS 1.0
voutn OUTN VSS {loutn}
vvbn VBN VSS 0.9
vvbnf VBNF VSS 0.9
vvbn2 VBN2 VSS 1.5
vvbn3 VBN3 VSS 1.6
vvbp VBP VSS 2.2
vvcmfb VCMFB VSS 1.0
.ends itadeg
