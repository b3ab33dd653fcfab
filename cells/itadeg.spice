* itadeg top level

.subckt itadeg VDD VSS INP INN OUTP OUTN EN

* follower loops, gain copy and resistor array, with the loop breaks FPD-FP and FND-FN joined here
xcore VDD VSS INP INN XP XN FP FN FP FN GP GN OP ON MID VBNF VBP VBN2 ENI ENB itadeg_core

* folded cascode into R2
xtransfer VDD VSS GP GN OP ON VCMFB VBNF VBP VBN3 ENB itadeg_transfer

* output common-mode loop
xcmfb VDD VSS OUTP OUTN VCMFB MID VBP ENB itadeg_cmfb

* output followers
xoutput VDD VSS OP ON OUTP OUTN VBN ENB itadeg_output

* reference and enable buffer, which drives every power-down switch
xbias VDD VSS EN ENI ENB VBN VBP VBN2 VBN3 VBNF itadeg_bias

.ends itadeg
