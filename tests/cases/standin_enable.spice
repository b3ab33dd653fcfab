* stand-in for itadeg in the enable bench: on above 1.6 V at EN, with set changes while EN sits below VDD
.param sgain=10 sidd=1m sioff=0.1u sivil=0 soff=0.01 sovil=0 svih=1 scmvih=0 sidvih=0

.subckt itadeg VDD VSS INP INN OUTP OUTN EN
rpd EN VSS 1meg

* enable state, and the share of it with EN below VDD
bstate on VSS v = v(EN) > 1.6 ? 1 : 0
bpart low VSS v = (v(EN) > 1.6 && v(EN) < v(VDD) - 0.1) ? 1 : 0
bfrac vil VSS v = v(EN)/0.8

* outputs, and the supply current
bamp d VSS v = v(on)*{sgain}*(1 + ({svih} - 1)*v(low))*(v(INP) - v(INN))
bcm cm VSS v = v(on)*(1 + {scmvih}*v(low)) + (1 - v(on))*({soff} + {sovil}*v(vil))
bop OUTP VSS v = v(cm) + v(d)/2
bon OUTN VSS v = v(cm) - v(d)/2
bsup VDD VSS i = v(on)*({sidd} + {sidvih}*v(low)) + (1 - v(on))*({sioff} + {sivil}*v(vil))
.ends itadeg
