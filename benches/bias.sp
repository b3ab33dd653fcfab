itadeg bias block testbench

.param vdd=3.3

.include ../cells/itadeg_bias.spice

* supply and enable
vdd VDD 0 pwl(0 0 10u {vdd})
vload VDDL 0 {vdd}
ven ENS 0 pwl(0 0 20u 0 20.1u {vdd})
ren ENS EN 1k

xbias VDD 0 EN ENB VBN VBP VBN2 VBN3 VBNF itadeg_bias

* reference current probe
vprobe PD 0 1.5
xprobe PD VBN 0 0 sg13_hv_nmos w=6u l=2u

* gate loads of the other blocks
xloadn 0 VBN 0 0 sg13_hv_nmos w=25u l=40u
xloadf 0 VBNF 0 0 sg13_hv_nmos w=25u l=40u
xloadp VDD VBP VDD VDD sg13_hv_pmos w=20u l=40u

* M3 with its F node, M1 current from a VBP source
vy Y 0 2.4
xm3 Y VBN2 F 0 sg13_hv_nmos w=10u l=1u
xm4 F VBNF 0 0 sg13_hv_nmos w=48u l=2u ng=8
xm1 F VBP VDDL VDDL sg13_hv_pmos w=120u l=2u ng=6

* M7 with its G node, M2C current from a VBP source
vo O 0 1.9
xm7 O VBN3 G 0 sg13_hv_nmos w=60u l=1u ng=6
xm6 G VBN 0 0 sg13_hv_nmos w=72u l=2u ng=12
xm2c G VBP VDDL VDDL sg13_hv_pmos w=120u l=2u ng=6

.option method=gear
.save v(VBN) v(VBP) v(VBN2) v(VBN3) v(F) v(G) v(ENB) v(xbias.ST) i(vdd) i(vprobe)

.control
let tstop = 100e-6
tran 20n $&tstop

* void the run when the transient stops early
let tlast = vecmax(time)
if tlast < 0.999*tstop
  echo "Error: transient stopped at $&tlast s"
  quit 1
end

* settled figures
meas tran iprobe avg i(vprobe) from=90u to=100u
meas tran isupply avg i(vdd) from=90u to=100u
meas tran vf avg v(F) from=90u to=100u
meas tran vg avg v(G) from=90u to=100u
meas tran vinject max v(xbias.ST) from=90u to=100u
let ibias_ua = -1e6*iprobe
let idd_ua = -1e6*isupply
echo "ibias_ua = $&ibias_ua"
echo "f_v = $&vf"
echo "g_v = $&vg"
echo "idd_ua = $&idd_ua"
echo "vgs_inject_v = $&vinject"
.endc

.end
