itadeg body effect of the input PMOS and the output follower

* input PMOS of one side, 400u/1u at 80 uA with F at 0.55 V
* xtied has its own well on its source, xwell the usual well on VDD
.param vdd=3.3
vsupply VDD 0 {vdd}
vgate g 0 dc 1.3
xtied ftied g xtied xtied sg13_hv_pmos w=400u l=1u ng=40
vftied ftied 0 0.55
itied VDD xtied 80u
xwell fwell g xwell VDD sg13_hv_pmos w=400u l=1u ng=40
vfwell fwell 0 0.55
iwell VDD xwell 80u

* output follower, 150u/1u at 200 uA from O at 1.9 V
* xiso has its body on its source in the isolation box, xsub on the substrate
vo o 0 dc 1.9 ac 1
xiso VDD o siso siso sg13_hv_nmos w=150u l=1u ng=15
iiso siso 0 200u
xsub VDD o ssub 0 sg13_hv_nmos w=150u l=1u ng=15
isub ssub 0 200u

* each follower's AC load, half the 20 kohm ADC load beside one 100 kohm sense resistor
rliso siso aciso 9.09k
cliso aciso 0 1
rlsub ssub acsub 9.09k
clsub acsub 0 1

.control
op
let vsg_tied_v = v(xtied) - 1.3
let vsg_well_v = v(xwell) - 1.3
let vgs_iso_v = 1.9 - v(siso)
let vgs_sub_v = 1.9 - v(ssub)
let gmb_gm_sub = @n.xsub.nsg13_hv_nmos[gmb] / @n.xsub.nsg13_hv_nmos[gm]
print vsg_tied_v vsg_well_v vgs_iso_v vgs_sub_v gmb_gm_sub

* follower gains into the load, body on source and body on the substrate at its own VSB
ac lin 1 1k 1k
let a_iso = real(v(siso))
let a_sub = real(v(ssub))
let a_sub_db = 20*log10(a_sub/a_iso)
print a_iso a_sub a_sub_db

* input CM at both ends of its range
alter vgate dc=1.0
op
let vsg_tied_cm_low_v = v(xtied) - 1.0
let vsg_well_cm_low_v = v(xwell) - 1.0
print vsg_tied_cm_low_v vsg_well_cm_low_v
alter vgate dc=1.6
op
let vsg_tied_cm_high_v = v(xtied) - 1.6
let vsg_well_cm_high_v = v(xwell) - 1.6
print vsg_tied_cm_high_v vsg_well_cm_high_v
.endc
.end
