* stand-in blocks for the core bench, with a known gain from the input difference to O
.param sgain=10.667

.subckt itadeg_core VDD VSS INP INN XP XN FPD FND FP FN GP GN OP ON MID VBN VBP VBN2 EN ENB
bop OP MID v = 0.5*{sgain}*(v(INP) - v(INN))
bon ON MID v = -0.5*{sgain}*(v(INP) - v(INN))
vmid MID VSS 1.9
.ends itadeg_core

.subckt itadeg_bias VDD VSS EN ENB VBN VBP VBN2 VBN3 VBNF
.ends itadeg_bias

.subckt itadeg_transfer VDD VSS GP GN OP ON VCMFB VBNF VBP VBN3 ENB
.ends itadeg_transfer

.subckt itadeg_cmfb VDD VSS OUTP OUTN VCMFB MID VBP ENB
.ends itadeg_cmfb

* followers of unity gain into the ADC load
.subckt itadeg_output VDD VSS OP ON OUTP OUTN VBN ENB
eoutp OUTP VSS OP VSS 1
eoutn OUTN VSS ON VSS 1
.ends itadeg_output
