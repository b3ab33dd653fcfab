* stand-in for itadeg in the powerdown bench, with known levels while disabled and after EN rises
.param ioff=0.2u ion=1m pdp=0.01 pdn=0.02 cmw=0.005 vbw=1.0

.subckt itadeg VDD VSS INP INN OUTP OUTN EN

* enable state from the EN pin
ben on VSS v = v(EN) > 1.5 ? 1 : 0

* supply current, on or off
bsup VDD VSS i = v(on)*{ion} + (1 - v(on))*{ioff}

* reference line, up only while enabled
bvbn VBN VSS v = v(on)*{vbw}

* outputs, clamp levels while disabled, common mode near 0.31 VDD while enabled
bop OUTP VSS v = v(on)*(0.31*v(VDD) + {cmw}) + (1 - v(on))*{pdp}
bon OUTN VSS v = v(on)*(0.31*v(VDD) + {cmw}) + (1 - v(on))*{pdn}
.ends itadeg
