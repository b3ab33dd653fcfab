* itadeg transfer: folded cascode into R2

.subckt itadeg_transfer VDD VSS GP GN OP ON VCMFB VBNF VBP VBN3 ENB

* fixed sinks at G, 100 uA
* the same device and line as the F sink M4, so M6 takes exactly what M4 gives M2C
xm6p GP VBNG VSS VSS sg13_hv_nmos w=120u l=4u ng=4
xm6n GN VBNG VSS VSS sg13_hv_nmos w=120u l=4u ng=4

* VBNF filter, 52 kohm into the M6 gates (about 2 pF), a pole near 1.4 MHz
* M6 shares the F sinks' line so that a mismatch between bias lines cancels at G, and the filter keeps G's coupling off that line
xrg VBNF VBNG VSS rppd w=1u l=200u

* common-mode sinks at G, 40 uA at balance
* M8 less M5 leaves four PMOS units at G, which the replica MR in itadeg_cmfb sets here
* l=4u at the density of M6 keeps both sinks' gds under 1% of gm7
xm6cp GP VCMFB VSS VSS sg13_hv_nmos w=48u l=4u ng=4
xm6cn GN VCMFB VSS VSS sg13_hv_nmos w=48u l=4u ng=4

* common-gate devices G to O, 60 uA, same density as the VBN3 replica
* 60u keeps gm7 well above the sinks' gds at the cold fast crossing, where the bias is lowest
xm7p OP VBN3 GP VSS sg13_hv_nmos w=60u l=1u ng=6
xm7n ON VBN3 GN VSS sg13_hv_nmos w=60u l=1u ng=6

* sources into O, 60 uA (6 bias units)
xm8p OP VBP VDD VDD sg13_hv_pmos w=120u l=2u ng=6
xm8n ON VBP VDD VDD sg13_hv_pmos w=120u l=2u ng=6

* power-down: O and G low, so the output followers stay off against their clamps
xsop OP ENB VSS VSS sg13_hv_nmos w=1u l=0.5u
xson ON ENB VSS VSS sg13_hv_nmos w=1u l=0.5u
xsgp GP ENB VSS VSS sg13_hv_nmos w=1u l=0.5u
xsgn GN ENB VSS VSS sg13_hv_nmos w=1u l=0.5u

* estimated wire loads
cwgp GP VSS 30f
cwgn GN VSS 30f
cwcm VCMFB VSS 20f

.ends itadeg_transfer
