* itadeg hand calculation process parameters
* run with SPICE_USERINIT_DIR=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice PDK=ihp-sg13g2 ngspice -b
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.temp 27

vdn dn 0 1.5
vgn gn 0 0.9
vdp dp 0 -1.5
vgp gp 0 -0.95

* one device of each kind and length, W = 10 um
xn1 dn gn 0 0 sg13_hv_nmos w=10u l=1u
xn2 dn gn 0 0 sg13_hv_nmos w=10u l=2u
xn4 dn gn 0 0 sg13_hv_nmos w=10u l=4u
xp1 dp gp 0 0 sg13_hv_pmos w=10u l=1u
xp2 dp gp 0 0 sg13_hv_pmos w=10u l=2u
xp3 dp gp 0 0 sg13_hv_pmos w=10u l=3u

.control
* k' from the slope of sqrt(2 ID/(W/L)) over 0.1 V of VGS, L = 2 um, VDS = 1.5 V
* The window sits 0.2 to 0.35 V above threshold, where the design's devices run. The
* strong-inversion slope would give a k' about 25% higher.
alter vgn dc = 0.85
alter vgp dc = -0.90
op
let in_low = abs(@n.xn2.nsg13_hv_nmos[ids])
let ip_low = abs(@n.xp2.nsg13_hv_pmos[ids])
set op_low = $curplot
alter vgn dc = 0.95
alter vgp dc = -1.00
op
let in_high = abs(@n.xn2.nsg13_hv_nmos[ids])
let ip_high = abs(@n.xp2.nsg13_hv_pmos[ids])
let kn = (sqrt(2*in_high/5) - sqrt(2*{$op_low}.in_low/5))^2/0.01
let kp = (sqrt(2*ip_high/5) - sqrt(2*{$op_low}.ip_low/5))^2/0.01
print kn kp

* lambda as gds/ID at VGS 0.9 V (NMOS) and 0.95 V (PMOS), at VDS 1 V and 0.6 V
alter vgn dc = 0.9
alter vgp dc = -0.95
foreach vds 1.0 0.6
  alter vdn dc = $vds
  alter vdp dc = -$vds
  op
  let lambda_n1 = @n.xn1.nsg13_hv_nmos[gds]/abs(@n.xn1.nsg13_hv_nmos[ids])
  let lambda_n2 = @n.xn2.nsg13_hv_nmos[gds]/abs(@n.xn2.nsg13_hv_nmos[ids])
  let lambda_n4 = @n.xn4.nsg13_hv_nmos[gds]/abs(@n.xn4.nsg13_hv_nmos[ids])
  let lambda_p1 = @n.xp1.nsg13_hv_pmos[gds]/abs(@n.xp1.nsg13_hv_pmos[ids])
  let lambda_p2 = @n.xp2.nsg13_hv_pmos[gds]/abs(@n.xp2.nsg13_hv_pmos[ids])
  let lambda_p3 = @n.xp3.nsg13_hv_pmos[gds]/abs(@n.xp3.nsg13_hv_pmos[ids])
  echo "vds $vds"
  print lambda_n1 lambda_n2 lambda_n4 lambda_p1 lambda_p2 lambda_p3
end

* body factor gmb/gm of the NMOS at VSB = 0, VDS = 1 V
alter vdn dc = 1.0
op
let eta_n1 = @n.xn1.nsg13_hv_nmos[gmb]/@n.xn1.nsg13_hv_nmos[gm]
let eta_n2 = @n.xn2.nsg13_hv_nmos[gmb]/@n.xn2.nsg13_hv_nmos[gm]
print eta_n1 eta_n2
.endc
.end
