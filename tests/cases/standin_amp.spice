* stand-in for itadeg with known figures, used by the bench tests
* gain, pole, input offset, input noise resistor and supply current are parameters
.param sgain=10 spole=5meg svos=0 srn=10k sidd=1m cmlo=0 cmhi=0 socp=0 socn=0

.subckt itadeg VDD VSS INP INN OUTP OUTN EN

* input noise resistor, no current flows through it
rn INP inpn {srn}

* gain with a common-mode dependent factor
bamp d VSS v = {sgain}*(1 + {cmlo}*max(0, 1.3 - (v(INP)+v(INN))/2)/0.3 + {cmhi}*max(0, (v(INP)+v(INN))/2 - 1.3)/0.3)*(v(inpn) - v(INN) + {svos})
rpole d dp 1k noisy=0
cpole dp VSS {1/(2*3.141592653589793*1k*spole)}

* differential outputs around 1 V, whose common mode moves by socp or socn beyond 1.5 times full scale
bcmo cmo VSS v = 1 + (v(INP) - v(INN) > 0.075 ? {socp} : 0) + (v(INP) - v(INN) < -0.075 ? {socn} : 0)
eop OUTP cmo dp VSS 0.5
eon OUTN cmo dp VSS -0.5

* supply current
isup VDD VSS {sidd}

.ends itadeg
