* itadeg transfer: folded cascode into R2

.subckt itadeg_transfer VDD VSS GP GN OP ON VCMFB VBNF VBP VBN3 ENB

* fixed sinks at G, 100 uA
* the same device and line as the F sink M4, so M6 takes exactly what M4 gives M2C
xm6p GP VBNG VSS VSS sg13_hv_nmos w=120u l=4u ng=4
xm6n GN VBNG VSS VSS sg13_hv_nmos w=120u l=4u ng=4

* VBNF filter, 52 kohm into the M6 gates (about 2 pF), a pole near 1.4 MHz
* M6 shares the F sinks' line so that a mismatch between bias lines cancels at G, and the filter keeps G's coupling off that line
* eight units of 1u x 25u in series, 200 squares in all
xrg1 VBNF rg1 VSS rppd w=1u l=25u
xrg2 rg1 rg2 VSS rppd w=1u l=25u
xrg3 rg2 rg3 VSS rppd w=1u l=25u
xrg4 rg3 rg4 VSS rppd w=1u l=25u
xrg5 rg4 rg5 VSS rppd w=1u l=25u
xrg6 rg5 rg6 VSS rppd w=1u l=25u
xrg7 rg6 rg7 VSS rppd w=1u l=25u
xrg8 rg7 VBNG VSS rppd w=1u l=25u

* common-mode sinks at G, 60 uA at balance
* M8 less M5 leaves six PMOS units at G, which the replica MR in itadeg_cmfb sets here
* With M6, 160 uA of sinks keep M7 on at twice full scale at slow, where M2C carries 61 uA and R1 46 uA.
* l=4u at the density of M6 keeps both sinks' gds under 1% of gm7
xm6cp GP VCMFB VSS VSS sg13_hv_nmos w=72u l=4u ng=4
xm6cn GN VCMFB VSS VSS sg13_hv_nmos w=72u l=4u ng=4

* sink row end dummies, one M6 finger each, every terminal on VSS
xmd1 VSS VSS VSS VSS sg13_hv_nmos w=30u l=4u ng=1
xmd2 VSS VSS VSS VSS sg13_hv_nmos w=30u l=4u ng=1

* common-gate devices G to O, 80 uA, same density as the VBN3 replica
xm7p OP VBN3 GP VSS sg13_hv_nmos w=80u l=1u ng=8
xm7n ON VBN3 GN VSS sg13_hv_nmos w=80u l=1u ng=8

* sources into O, 80 uA (8 bias units)
xm8p OP VBP VDD VDD sg13_hv_pmos w=160u l=2u ng=8
xm8n ON VBP VDD VDD sg13_hv_pmos w=160u l=2u ng=8

* differential bandwidth, two MIMs with their plates swapped so that both O nodes see the same load
* 2 x 0.75 pF across R2 sets a pole near 5 MHz, which the CM loop does not see
xcbwp OP ON cap_cmim w=22u l=22u
xcbwn ON OP cap_cmim w=22u l=22u

* power-down: O and G low, so the output followers stay off against their clamps
xsop OP ENB VSS VSS sg13_hv_nmos w=1u l=0.5u
xson ON ENB VSS VSS sg13_hv_nmos w=1u l=0.5u
xsgp GP ENB VSS VSS sg13_hv_nmos w=1u l=0.5u
xsgn GN ENB VSS VSS sg13_hv_nmos w=1u l=0.5u

.ends itadeg_transfer
