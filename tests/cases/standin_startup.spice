* stand-in for itadeg in the startup bench, with known levels in each settled window
* windows at tramp = 100u: 190-200 us, 310-320 us, 432-442 us
.param st1=0.01 st2=0.02 st3=0.03 cm1=0 cm2=0 cm3=0 dd1=0 dd2=0 dd3=0 vb1=0.8 vb2=0.8 vb3=0.8 sgain=10

.subckt standin_bias VDD VSS
vst ST VSS pwl(0 {st1} 250u {st1} 251u {st2} 370u {st2} 371u {st3})
.ends standin_bias

.subckt itadeg VDD VSS INP INN OUTP OUTN EN
xbias VDD VSS standin_bias

* reference line
vvbn VBN VSS pwl(0 {vb1} 250u {vb1} 251u {vb2} 370u {vb2} 371u {vb3})

* output common-mode error, and the differential output as the gain times the input plus a shift
vcme cme VSS pwl(0 {cm1} 250u {cm1} 251u {cm2} 370u {cm2} 371u {cm3})
vdif dif VSS pwl(0 {dd1} 250u {dd1} 251u {dd2} 370u {dd2} 371u {dd3})
bop OUTP VSS v = 0.31*v(VDD) + v(cme) + ({sgain}*(v(INP) - v(INN)) + v(dif))/2
bon OUTN VSS v = 0.31*v(VDD) + v(cme) - ({sgain}*(v(INP) - v(INN)) + v(dif))/2
.ends itadeg
